// rx_offcal through one whole calibration on fourteen samplers that read their line codes and trim
// bits from its ports (+samplers=PATH); prints every probe as it is counted and the results.
`timescale 1ps / 1ps

module offcal_line_tb;

    localparam int SETTLE_WORDS = 6;
    localparam int TIMEOUT_WORDS = 20000;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic              clear = 1'b0;
    logic              start = 1'b0;
    logic [31:0]       msb = '0;
    logic [31:0]       lsb = '0;
    logic [15:0]       err = '0;
    logic              active, done, range_error;
    logic signed [7:0] cal_t2, cal_t1, cal_t0, cal_e, off_t2, off_t1, off_t0, off_e;
    logic [55:0]       trim;

    rx_offcal #(.SETTLE_WORDS(SETTLE_WORDS)) dut (.*);

    always #1000 clk = !clk;

    // Each sampler reads ones while ten times its line code lies below its trip in tenths of a
    // code, zero - step * (trip steps of its port bits). A count line fixes the ones of one
    // sampler at one code for each trim from -7 to 7, spread over the counted words.
    string path;
    int    file;
    int    zero[14];
    int    step[14];
    localparam int MOST_FIXED = 8;
    int    fixed;
    int    fixed_sampler[MOST_FIXED];
    int    fixed_code[MOST_FIXED];
    int    fixed_counts[MOST_FIXED][15];

    function automatic int line_code(int sampler);
        case (sampler / 4)
            0:       return int'(cal_t2);
            1:       return int'(cal_t1);
            2:       return int'(cal_t0);
            default: return int'(cal_e);
        endcase
    endfunction

    function automatic int port_trim(int sampler);
        logic [3:0] bits;
        bits = trim[4 * sampler +: 4];
        return bits[3] ? -int'(bits[2:0]) : int'(bits[2:0]);
    endfunction

    // t3 set raises the trip in volts, which lowers it in codes
    function automatic int trip_steps(int sampler);
        logic [3:0] bits;
        bits = trim[4 * sampler +: 4];
        return bits[3] ? int'(bits[2:0]) : -int'(bits[2:0]);
    endfunction

    function automatic logic reads_one(int sampler, int beat);
        int code;
        int trial;
        int counted;
        code  = line_code(sampler);
        trial = port_trim(sampler);
        counted = int'(dut.timer) - SETTLE_WORDS;
        for (int k = 0; k < fixed; k++)
            if (fixed_sampler[k] == sampler && fixed_code[k] == code)
                return counted >= 0 && 8 * counted + beat < fixed_counts[k][trial + 7];
        return 10 * code < zero[sampler] - step[sampler] * trip_steps(sampler);
    endfunction

    always @(negedge clk) begin
        logic [31:0] next_msb;
        logic [31:0] next_lsb;
        logic [15:0] next_err;
        for (int beat = 0; beat < 8; beat++) begin
            for (int phase = 0; phase < 4; phase++) begin
                next_msb[4 * beat + phase] = reads_one(4 + phase, beat);
                next_lsb[4 * beat + phase] = reads_one(8 + phase, beat) && !reads_one(phase, beat);
            end
            for (int k = 0; k < 2; k++)
                next_err[2 * beat + k] = reads_one(12 + k, beat);
        end
        msb <= next_msb;
        lsb <= next_lsb;
        err <= next_err;
    end

    // the count that the edge takes, before the edge's own updates
    always @(posedge clk)
        if (dut.active && dut.measured)
            $display("probe %0d %0d %0d %0d", dut.index, line_code(int'(dut.index)), port_trim(int'(dut.index)),
                     dut.total_ones);

    initial begin
        int sampler;
        int code;
        int count;
        if (!$value$plusargs("samplers=%s", path))
            $fatal(1, "no +samplers=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        for (int i = 0; i < 14; i++)
            if ($fscanf(file, "%d %d", zero[i], step[i]) != 2)
                $fatal(1, "%s holds fewer than 14 samplers", path);
        fixed = 0;
        while ($fscanf(file, "%d %d", sampler, code) == 2) begin
            if (fixed == MOST_FIXED)
                $fatal(1, "%s: more than %0d count lines", path, MOST_FIXED);
            fixed_sampler[fixed] = sampler;
            fixed_code[fixed] = code;
            for (int i = 0; i < 15; i++) begin
                if ($fscanf(file, "%d", count) != 1)
                    $fatal(1, "%s: a count line needs 15 counts", path);
                fixed_counts[fixed][i] = count;
            end
            fixed++;
        end
        if (!$feof(file))
            $fatal(1, "%s: unread text after the samplers", path);

        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        for (int word = 0; word < TIMEOUT_WORDS && !done; word++)
            @(negedge clk);
        if (!done)
            $fatal(1, "calibration not done after %0d words", TIMEOUT_WORDS);
        repeat (2) @(negedge clk);
        $display("offsets %0d %0d %0d %0d", off_t2, off_t1, off_t0, off_e);
        $display("trim %014h", trim);
        $display("range_error %0d", range_error);
        $finish;
    end

endmodule
