// Gathers four beats of rx_demux's 20 bits on ck2g into one word at 500 MHz and makes clk500,
// the divide-by-four of ck2g. Symbol 8b + j of a word is beat b's q(2j) (msb) and q(2j+1) (lsb),
// and error bits q16..q19 of beat b belong to symbols 8b, 8b + 2, 8b + 4 and 8b + 6. A word is
// held for four ck2g cycles and taken on clk500 two cycles after it is complete, so the crossing
// has a whole nanosecond of setup and of hold.
module rx_deser (
    input  logic        ck2g,
    input  logic        rst_n,
    input  logic [19:0] beat,
    output logic        clk500,
    output logic [31:0] msb,
    output logic [31:0] lsb,
    output logic [15:0] err
);

    logic [1:0]  count;
    logic [59:0] shift;
    logic [79:0] held;

    // divide by four
    always_ff @(posedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            clk500 <= 1'b0;
        end else begin
            count  <= count + 2'd1;
            clk500 <= (count == 2'd1) || (count == 2'd2);
        end
    end

    // beats in, newest at the top
    always_ff @(posedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            shift <= '0;
            held  <= '0;
        end else begin
            shift <= {beat, shift[59:20]};
            if (count == 2'd3)
                held <= {beat, shift};
        end
    end

    // word at 500 MHz
    always_ff @(posedge clk500 or negedge rst_n) begin
        if (!rst_n) begin
            msb <= '0;
            lsb <= '0;
            err <= '0;
        end else begin
            for (int b = 0; b < 4; b++) begin
                for (int j = 0; j < 8; j++) begin
                    msb[8 * b + j] <= held[20 * b + 2 * j];
                    lsb[8 * b + j] <= held[20 * b + 2 * j + 1];
                end
                for (int i = 0; i < 4; i++)
                    err[4 * b + i] <= held[20 * b + 16 + i];
            end
        end
    end

endmodule
