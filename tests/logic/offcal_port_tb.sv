// rx_offcal through one whole calibration, each sampler reading ones below its flip trial and zeros
// above it (+flips=PATH, one trial of -6..6 a sampler in port order); prints the port at every
// trim probe and once calibration is done.
`timescale 1ps / 1ps

module offcal_port_tb;

    localparam int SWEEP = 2;
    localparam int SETTLE_WORDS = 6;
    localparam int TIMEOUT_WORDS = 10000;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              clear = 1'b0;
    logic              start = 1'b0;
    logic [31:0]       msb = '0;
    logic [31:0]       lsb = '1;
    logic [15:0]       err = '0;
    logic              active, done, range_error;
    logic signed [7:0] cal_t2, cal_t1, cal_t0, cal_e, off_t2, off_t1, off_t0, off_e;
    logic [55:0]       trim;

    rx_offcal #(.SETTLE_WORDS(SETTLE_WORDS)) dut (.*);

    always #1000 clk = !clk;

    string path;
    int    file;
    int    flips[14];
    logic  one;

    // Decisions follow rx_offcal's own trial, never the port, so the port's sense is not assumed
    // here. At the flip trial one counted word in four reads ones, which splits less evenly than
    // the trial below it and so is the trim chosen.
    always @(negedge clk) begin
        one = 1'b0;
        if (dut.stage == SWEEP) begin
            if (dut.trial < flips[dut.index])
                one = 1'b1;
            else if (dut.trial == flips[dut.index])
                one = dut.timer == SETTLE_WORDS;
        end
        msb <= {32{one}};
        lsb <= {32{dut.line == 2'd0 ? !one : one}};
        err <= {16{one}};
        if (dut.stage == SWEEP && dut.measured)
            $display("probe %0d %0d %0d", dut.index, dut.trial, (trim >> (4 * dut.index)) & 56'hf);
    end

    initial begin
        if (!$value$plusargs("flips=%s", path))
            $fatal(1, "no +flips=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int i = 0; i < 14; i++)
            if ($fscanf(file, "%d", flips[i]) != 1)
                $fatal(1, "%s holds fewer than 14 flips", path);

        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        for (int word = 0; word < TIMEOUT_WORDS && !done; word++)
            @(negedge clk);
        if (!done)
            $fatal(1, "calibration not done after %0d words", TIMEOUT_WORDS);
        // the port is registered a word after done
        repeat (2) @(negedge clk);
        $display("trim %014h", trim);
        $finish;
    end

endmodule
