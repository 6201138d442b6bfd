// PRBS7 (x^7 + x^6 + 1) of Gray-coded symbols, 64 bits a word with symbol 0's msb first. The
// checker predicts each received bit from the two received 6 and 7 bits before it, so it needs
// no lock; one line error counts up to three times.
module rx_prbs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        check,
    input  logic        clear,
    input  logic [31:0] msb,
    input  logic [31:0] lsb,
    output logic [31:0] pattern_msb,
    output logic [31:0] pattern_lsb,
    output logic [15:0] errors
);

    logic [6:0]  state;
    logic [6:0]  state_next;
    logic [63:0] generated;
    logic [70:0] stream;
    logic [6:0]  history;
    logic        primed;
    logic [6:0]  word_errors;
    logic [16:0] sum;

    // generator
    // The state holds the last seven bits with the newest in bit 0.
    function automatic logic [63:0] advance(input logic [6:0] seed);
        logic [70:0] bits;
        for (int k = 0; k < 7; k++)
            bits[k] = seed[6 - k];
        for (int n = 0; n < 64; n++)
            bits[n + 7] = bits[n + 1] ^ bits[n];
        advance = bits[70:7];
    endfunction

    assign generated = advance(state);
    always_comb
        for (int k = 0; k < 7; k++)
            state_next[k] = generated[63 - k];

    // checker
    always_comb begin
        stream[6:0] = history;
        for (int k = 0; k < 32; k++) begin
            stream[7 + 2 * k]     = msb[k];
            stream[7 + 2 * k + 1] = lsb[k];
        end
        word_errors = '0;
        for (int n = 0; n < 64; n++) begin
            logic wrong;
            wrong = stream[n + 7] ^ stream[n + 1] ^ stream[n];
            word_errors = word_errors + 7'(wrong);
        end
        sum = 17'(errors) + 17'(word_errors);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= 7'h7F;
            pattern_msb <= '0;
            pattern_lsb <= '0;
            history     <= '0;
            primed      <= 1'b0;
            errors      <= '0;
        end else begin
            state <= state_next;
            for (int k = 0; k < 32; k++) begin
                pattern_msb[k] <= generated[2 * k];
                pattern_lsb[k] <= generated[2 * k + 1];
            end
            history <= stream[70:64];
            primed  <= check;
            if (clear)
                errors <= '0;
            else if (check && primed)
                errors <= sum[16] ? 16'hFFFF : sum[15:0];
        end
    end

endmodule
