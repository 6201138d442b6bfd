// Second-order loop filter of the clock recovery. Each word's vote adds a proportional step and
// steps the integral (frequency) register, which is added to a phase accumulator with 16
// fractional bits below the 6-bit PI code. Training runs on the wide gains (3/8 code and 1/512
// code a vote), which pull in quickly; once the lane is ready, the narrow gains (1/16 code and
// 1/4096 code) cut the dither. The integral register carries over, so the frequency found in
// training is kept. The code leaves Gray-coded from a register, and since a step is under one
// code, it moves by at most one code a word.
module rx_loop #(
    parameter int INITIAL_CODE = 0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic signed [1:0] vote,
    input  logic             narrow,
    output logic [5:0]       pi_gray,
    output logic signed [15:0] integral,
    output logic [21:0]      accumulator
);

    // steps in accumulator units (1 code = 65536)
    localparam logic signed [21:0] PROPORTIONAL_WIDE = 22'sd24576;
    localparam logic signed [21:0] PROPORTIONAL_NARROW = 22'sd4096;
    localparam logic signed [16:0] INTEGRAL_WIDE = 17'sd128;
    localparam logic signed [16:0] INTEGRAL_NARROW = 17'sd16;

    // The integral stops at half a code a word, so that with the proportional step the phase
    // moves under one code a word.
    localparam logic signed [16:0] INTEGRAL_LIMIT = 17'sd32767;

    logic signed [16:0] integral_sum;
    logic signed [15:0] integral_next;
    logic signed [21:0] step;
    logic [21:0]        accumulator_next;

    always_comb begin
        integral_sum = 17'(integral) + 17'(vote) * (narrow ? INTEGRAL_NARROW : INTEGRAL_WIDE);
        if (integral_sum > INTEGRAL_LIMIT)
            integral_next = 16'(INTEGRAL_LIMIT);
        else if (integral_sum < -INTEGRAL_LIMIT)
            integral_next = 16'(-INTEGRAL_LIMIT);
        else
            integral_next = 16'(integral_sum);

        step = 22'(vote) * (narrow ? PROPORTIONAL_NARROW : PROPORTIONAL_WIDE) + 22'(integral_next);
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
