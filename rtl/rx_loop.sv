// Second-order loop filter of the clock recovery. Each word's vote adds a proportional step of
// 3/8 code and steps the integral (frequency) register, which is added to a phase accumulator
// with 16 fractional bits below the 6-bit PI code. The code leaves Gray-coded from a register, and
// since a step is under one code, it moves by at most one code a word.
module rx_loop #(
    parameter int INITIAL_CODE = 0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic signed [1:0] vote,
    output logic [5:0]       pi_gray,
    output logic signed [15:0] integral,
    output logic [21:0]      accumulator
);

    // 3/8 code and 1/512 code in accumulator units
    localparam logic signed [21:0] PROPORTIONAL = 22'sd24576;
    localparam logic signed [16:0] INTEGRAL_STEP = 17'sd128;

    // The integral stops at half a code a word, so that with the proportional step the phase
    // moves under one code a word.
    localparam logic signed [16:0] INTEGRAL_LIMIT = 17'sd32767;

    logic signed [16:0] integral_sum;
    logic signed [15:0] integral_next;
    logic signed [21:0] step;
    logic [21:0]        accumulator_next;

    always_comb begin
        integral_sum = 17'(integral) + 17'(vote) * INTEGRAL_STEP;
        if (integral_sum > INTEGRAL_LIMIT)
            integral_next = 16'(INTEGRAL_LIMIT);
        else if (integral_sum < -INTEGRAL_LIMIT)
            integral_next = 16'(-INTEGRAL_LIMIT);
        else
            integral_next = 16'(integral_sum);

        step = 22'(vote) * PROPORTIONAL + 22'(integral_next);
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
