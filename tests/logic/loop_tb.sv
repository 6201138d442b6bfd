// rx_loop driven by a vote file (+votes=PATH, a vote of -8..8 and the gear 0..2 a line); prints the
// state after each edge.
`timescale 1ps / 1ps

module loop_tb;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic signed [4:0] vote = '0;
    logic [1:0]        gear = 2'd0;
    logic [5:0]        pi_gray;
    logic signed [15:0] integral;
    logic [21:0]       accumulator;

    rx_loop #(.INITIAL_CODE(17)) dut (.*);

    always #1000 clk = !clk;

    string path;
    int    file;
    int    value;
    int    select;
    int    count = 0;

    initial begin
        if (!$value$plusargs("votes=%s", path))
            $fatal(1, "no +votes=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        $display("reset %0d %0d %0d", integral, accumulator, pi_gray);

        while ($fscanf(file, "%d %d\n", value, select) == 2) begin
            if (value < -8 || value > 8 || select < 0 || select > 2)
                $fatal(1, "vote %0d, gear %0d on line %0d", value, select, count + 1);
            vote = 5'(value);
            gear = 2'(select);
            @(posedge clk);
            #1;
            $display("state %0d %0d %0d", integral, accumulator, pi_gray);
            count++;
            @(negedge clk);
        end
        if (!$feof(file))
            $fatal(1, "unreadable vote after line %0d", count);
        $display("votes %0d", count);
        $finish;
    end

endmodule
