// Control and status registers on a 16-bit bus clocked by clk500; read data is registered.
module rx_regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        address,
    // buses read in part
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]       write_data,
    input  logic [21:0]       accumulator,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic              write,
    output logic [15:0]       read_data,
    output logic              run,
    output logic              prbs_check,
    output logic              prbs_clear,
    output logic              cg_trim_enable,
    output logic              wide_loop,
    output logic signed [7:0] top_minimum,
    input  logic [15:0]       status,
    input  logic signed [15:0] integral,
    input  logic signed [7:0] dlev,
    input  logic signed [7:0] dlow,
    input  logic signed [7:0] code_t2,
    input  logic signed [7:0] code_t1,
    input  logic signed [7:0] code_t0,
    input  logic signed [7:0] code_e,
    input  logic signed [7:0] off_t2,
    input  logic signed [7:0] off_t1,
    input  logic signed [7:0] off_t0,
    input  logic signed [7:0] off_e,
    input  logic [15:0]       prbs_errors,
    input  logic [6:0]        opening,
    input  logic signed [7:0] cg_trim,
    input  logic [55:0]       trim
);

    // writable
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run            <= 1'b1;
            prbs_check     <= 1'b0;
            prbs_clear     <= 1'b0;
            cg_trim_enable <= 1'b1;
            wide_loop      <= 1'b0;
            top_minimum    <= 8'sd8;
        end else begin
            prbs_clear <= 1'b0;
            if (write && address == 4'd0) begin
                run            <= write_data[0];
                prbs_check     <= write_data[1];
                cg_trim_enable <= write_data[2];
                prbs_clear     <= write_data[3];
                wide_loop      <= write_data[4];
            end
            if (write && address == 4'd1)
                top_minimum <= {1'b0, write_data[6:0]};
        end
    end

    // read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                4'd0:    read_data <= {11'd0, wide_loop, 1'b0, cg_trim_enable, prbs_check, run};
                4'd1:    read_data <= 16'(top_minimum);
                4'd2:    read_data <= status;
                4'd3:    read_data <= accumulator[21:6];
                4'd4:    read_data <= integral;
                4'd5:    read_data <= {dlow, dlev};
                4'd6:    read_data <= {code_t1, code_t2};
                4'd7:    read_data <= {code_e, code_t0};
                4'd8:    read_data <= {off_t1, off_t2};
                4'd9:    read_data <= {off_e, off_t0};
                4'd10:   read_data <= prbs_errors;
                4'd11:   read_data <= {cg_trim, 1'b0, opening};
                4'd12:   read_data <= trim[15:0];
                4'd13:   read_data <= trim[31:16];
                4'd14:   read_data <= trim[47:32];
                default: read_data <= {8'd0, trim[55:48]};
            endcase
        end
    end

endmodule
