// Baud-rate Mueller-Muller phase detector. Where the error sampler saw a top (+3) symbol, or a
// bottom (-3) symbol while E sits at dLow, the symbol votes sign(y_k - E) x (d_{k-1} - d_{k+1}),
// whose mean is h(+1) - h(-1). The word's vote is the sum of its symbols' votes over 8, clipped to
// +-2 and counted in quarter units (-8..8), so it keeps how strongly the word leans and not only
// which way. A positive vote moves the sampling phase later.
module rx_mmpd (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [31:0]       msb,
    input  logic [31:0]       lsb,
    input  logic [15:0]       err,
    input  logic              enable,
    input  logic              at_low,
    output logic signed [4:0] vote
);

    logic       previous_msb;
    logic       previous_lsb;
    logic [32:0] word_msb;
    logic [32:0] word_lsb;
    logic signed [7:0] total;
    logic signed [6:0] half;

    // Gray bits to PAM4 level: 00 -3, 01 -1, 11 +1, 10 +3
    function automatic logic signed [2:0] level(input logic m, input logic l);
        case ({m, l})
            2'b00:   level = -3'sd3;
            2'b01:   level = -3'sd1;
            2'b11:   level = 3'sd1;
            default: level = 3'sd3;
        endcase
    endfunction

    always_comb begin
        word_msb = {msb, previous_msb};
        word_lsb = {lsb, previous_lsb};
        total = '0;
        for (int i = 0; i < 16; i++) begin
            // symbol k = 2i sits at index k + 1 of the extended word
            logic outer;
            logic signed [7:0] slope;
            outer = at_low ? (!word_msb[2 * i + 1] && !word_lsb[2 * i + 1])
                           : (word_msb[2 * i + 1] && !word_lsb[2 * i + 1]);
            slope = 8'(level(word_msb[2 * i], word_lsb[2 * i]))
                  - 8'(level(word_msb[2 * i + 2], word_lsb[2 * i + 2]));
            if (outer)
                total = err[i] ? total + slope : total - slope;
        end
        // every slope is even, so the halving is exact
        half = 7'(total >>> 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous_msb <= 1'b0;
            previous_lsb <= 1'b0;
            vote         <= '0;
        end else begin
            previous_msb <= msb[31];
            previous_lsb <= lsb[31];
            if (!enable)
                vote <= '0;
            else if (half > 7'sd8)
                vote <= 5'sd8;
            else if (half < -7'sd8)
                vote <= -5'sd8;
            else
                vote <= 5'(half);
        end
    end

endmodule
