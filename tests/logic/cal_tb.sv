// rx_seq with the trim, the line calibration and the boost choice done at once; prints cal,
// trim_start, boost_start, adapt, the step and line_start after each edge up to the lock step.
`timescale 1ps / 1ps

module cal_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              cal, trim_start, boost_start, line_start, adapt, locked, ready, beyond_reach;
    logic [2:0]        state;

    rx_seq dut (
        .clk, .rst_n, .run(1'b1), .trim_done(1'b1), .trim_range_error(1'b0), .boost_done(1'b1),
        .boost_top_low(1'b0), .line_done(1'b1), .line_range_error(1'b0), .vote(5'sd0), .dlev(8'sd0),
        .dlow(8'sd0), .integral(16'sd0), .top_high(1'b0), .bottom_low(1'b0), .cal,
        .trim_start, .boost_start, .line_start, .adapt, .locked, .ready, .beyond_reach, .state
    );

    always #1000 clk = !clk;

    int count = 0;

    initial begin
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        while (state != 3'd3 && count < 10000) begin
            @(posedge clk);
            #1;
            $display("word %0d %0d %0d %0d %0d %0d", cal, trim_start, boost_start, adapt, state, line_start);
            count++;
        end
        $finish;
    end

endmodule
