// Second-order loop filter of the clock recovery. Each word's vote (-8..8 quarter units) adds a
// proportional step and steps the integral (frequency) register, and both go into a phase
// accumulator with 16 fractional bits below the 6-bit PI code. Three gears share the integral
// register: wide to pull in and quiet for rx_boost's scan, both on the vote's sign alone, and
// tracking once the lane is ready, on the whole vote. The code leaves Gray-coded from a register,
// and since a step is under one code, it moves by at most one code a word.
module rx_loop #(
    parameter int INITIAL_CODE = 0
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic signed [4:0] vote,
    input  logic [1:0]        gear,
    output logic [5:0]        pi_gray,
    output logic signed [15:0] integral,
    output logic [21:0]       accumulator
);

    localparam logic [1:0] WIDE = 2'd0;
    localparam logic [1:0] TRACK = 2'd1;

    // steps in accumulator units (1 code = 65536): wide 1/2 and 1/512 code a sign, quiet 1/16 and
    // 1/4096 code a sign, tracking 5/32 and 3/1024 code a unit of vote (four quarter units)
    localparam logic signed [21:0] PROPORTIONAL_WIDE = 22'sd32768;
    localparam logic signed [21:0] PROPORTIONAL_QUIET = 22'sd4096;
    localparam logic signed [21:0] PROPORTIONAL_TRACK = 22'sd2560;
    localparam logic signed [16:0] INTEGRAL_WIDE = 17'sd128;
    localparam logic signed [16:0] INTEGRAL_QUIET = 17'sd16;
    localparam logic signed [16:0] INTEGRAL_TRACK = 17'sd48;

    // The integral stops at just under half a code a word. With the largest proportional step
    // (1/2 code wide, 5/16 code tracking) the phase then moves under one code a word.
    localparam logic signed [16:0] INTEGRAL_LIMIT = 17'sd32767;

    logic signed [4:0]  counted;
    logic signed [21:0] proportional;
    logic signed [16:0] integral_step;
    logic signed [16:0] integral_sum;
    logic signed [15:0] integral_next;
    logic signed [21:0] step;
    logic [21:0]        accumulator_next;

    always_comb begin
        // The wide gains keep the sign alone, because the Mueller-Muller vote averaged over every
        // phase leans toward the longer tail. Proportional steps weaker than the sign's let a loop
        // that has not caught the phase slip and walk its integral off with that lean.
        if (gear == TRACK)
            counted = vote;
        else if (vote > 0)
            counted = 5'sd1;
        else if (vote < 0)
            counted = -5'sd1;
        else
            counted = '0;

        case (gear)
            WIDE: begin
                proportional  = PROPORTIONAL_WIDE;
                integral_step = INTEGRAL_WIDE;
            end
            TRACK: begin
                proportional  = PROPORTIONAL_TRACK;
                integral_step = INTEGRAL_TRACK;
            end
            default: begin
                proportional  = PROPORTIONAL_QUIET;
                integral_step = INTEGRAL_QUIET;
            end
        endcase

        integral_sum = 17'(integral) + 17'(counted) * integral_step;
        if (integral_sum > INTEGRAL_LIMIT)
            integral_next = 16'(INTEGRAL_LIMIT);
        else if (integral_sum < -INTEGRAL_LIMIT)
            integral_next = 16'(-INTEGRAL_LIMIT);
        else
            integral_next = 16'(integral_sum);

        step = 22'(counted) * proportional + 22'(integral_next);
        accumulator_next = accumulator + step;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral    <= '0;
            accumulator <= 22'(INITIAL_CODE) << 16;
            pi_gray     <= 6'(INITIAL_CODE) ^ (6'(INITIAL_CODE) >> 1);
        end else begin
            integral    <= integral_next;
            accumulator <= accumulator_next;
            pi_gray     <= accumulator_next[21:16] ^ (accumulator_next[21:16] >> 1);
        end
    end

endmodule
