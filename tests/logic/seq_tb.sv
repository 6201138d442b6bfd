// rx_seq driven by an input file (+inputs=PATH, a line of vote, dLev, dLow and integral a word),
// with trim, boost and the line calibration done at once; prints the step and ready after each
// edge from LOCK on.
`timescale 1ps / 1ps

module seq_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic signed [4:0] vote = '0;
    logic signed [7:0] dlev = '0;
    logic signed [7:0] dlow = '0;
    logic signed [15:0] integral = '0;
    logic              cal, trim_start, boost_start, line_start, adapt, locked, ready, beyond_reach;
    logic [2:0]        state;

    rx_seq dut (
        .clk, .rst_n, .run(1'b1), .trim_done(1'b1), .trim_range_error(1'b0), .boost_done(1'b1),
        .boost_top_low(1'b0), .line_done(1'b1), .line_range_error(1'b0), .vote, .dlev, .dlow, .integral, .top_high(1'b0), .bottom_low(1'b0),
        .cal, .trim_start, .boost_start, .line_start, .adapt, .locked, .ready, .beyond_reach, .state
    );

    always #1000 clk = !clk;

    string path;
    int    file;
    int    values[4];
    int    count = 0;

    initial begin
        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "no +inputs=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        while (state != 3'd3)
            @(negedge clk);

        while ($fscanf(file, "%d %d %d %d\n", values[0], values[1], values[2], values[3]) == 4) begin
            vote = 5'(values[0]);
            dlev = 8'(values[1]);
            dlow = 8'(values[2]);
            integral = 16'(values[3]);
            @(posedge clk);
            #1;
            $display("state %0d %0d", state, ready);
            count++;
            @(negedge clk);
        end
        if (!$feof(file))
            $fatal(1, "unreadable input after line %0d", count);
        $display("words %0d", count);
        $finish;
    end

endmodule
