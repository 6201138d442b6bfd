// Reset test: rx_logic held in reset, released, then run with defined inputs; every output bit
// that is still X or Z is counted.
`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF_PERIOD = 250;
    localparam int RESET_CYCLES = 16;
    localparam int RUN_CYCLES = 400;
    localparam int CHECK_FROM = 200;

    logic        ck2g = 1'b0;
    logic        rst_n = 1'b0;
    logic [19:0] beat = 20'h5A3C1;
    logic [3:0]  address = 4'd0;
    logic [15:0] write_data = 16'd0;
    logic        write = 1'b0;

    logic        clk500;
    logic [15:0] read_data;
    logic [5:0]  pi_gray;
    logic [6:0]  line_t2, line_t1, line_t0, line_e, cg_trim;
    logic [55:0] trim;
    logic [2:0]  boost;
    logic        cal, ready, beyond_reach, top_high, bottom_low;
    logic [31:0] pattern_msb, pattern_lsb;

    rx_logic dut (.*);

    always #HALF_PERIOD ck2g = !ck2g;

    // outputs, one vector
    logic [185:0] outputs;
    assign outputs = {clk500, read_data, pi_gray, line_t2, line_t1, line_t0, line_e, trim, boost,
                      cal, cg_trim, ready, beyond_reach, top_high, bottom_low, pattern_msb, pattern_lsb};

    function automatic int unknown(input logic [185:0] value);
        unknown = 0;
        for (int i = 0; i < $bits(value); i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                unknown++;
    endfunction

    int worst = 0;
    int cycle = 0;

    // a new beat on every falling edge, so the inputs are never X at a rising edge
    always @(negedge ck2g) begin
        beat    <= {beat[18:0], beat[19] ^ beat[16]};
        address <= 4'(cycle / 8);
        cycle   <= cycle + 1;
    end

    initial begin
        // The outputs are X before the first clock edge; a count of zero here means the
        // vector does not see the outputs.
        #1;
        if (unknown(outputs) != $bits(outputs))
            $fatal(1, "only %0d of %0d output bits are X before reset", unknown(outputs), $bits(outputs));

        repeat (RESET_CYCLES) @(posedge ck2g);
        @(negedge ck2g) rst_n = 1'b1;
        repeat (CHECK_FROM) @(posedge ck2g);
        repeat (RUN_CYCLES - CHECK_FROM) begin
            @(posedge ck2g);
            #1;
            if (unknown(outputs) > worst)
                worst = unknown(outputs);
        end
        $display("unknown_outputs = %0d", worst);
        $finish;
    end

endmodule
