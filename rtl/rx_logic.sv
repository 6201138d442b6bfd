// Receiver logic: rx_demux's beats in on ck2g, PI code, line codes, trims and boost out, and
// everything past rx_deser on clk500. Reset is asserted asynchronously and released on ck2g.
module rx_logic #(
    parameter int BOOST_SETTINGS     = 4,
    parameter int BOOST_SETTLE_WORDS = 2048,
    parameter int DWELL_WORDS        = 64,
    parameter int TRIM_TIMEOUT       = 16384,
    parameter int BOOST_TIMEOUT      = 32768,
    parameter int LINE_TIMEOUT       = 8192,
    parameter int LOCK_TIMEOUT       = 8192,
    localparam int SETTING_BITS      = BOOST_SETTINGS > 2 ? $clog2(BOOST_SETTINGS) : 1
) (
    input  logic                      ck2g,
    input  logic                      rst_n,
    input  logic [19:0]               beat,
    output logic                      clk500,
    input  logic [3:0]                address,
    input  logic [15:0]               write_data,
    input  logic                      write,
    output logic [15:0]               read_data,
    output logic [5:0]                pi_gray,
    output logic [6:0]                line_t2,
    output logic [6:0]                line_t1,
    output logic [6:0]                line_t0,
    output logic [6:0]                line_e,
    output logic [55:0]               trim,
    output logic [BOOST_SETTINGS-2:0] boost,
    output logic                      cal,
    output logic [6:0]                cg_trim,
    output logic                      ready,
    output logic                      beyond_reach,
    output logic                      top_high,
    output logic                      bottom_low,
    output logic [31:0]               pattern_msb,
    output logic [31:0]               pattern_lsb
);

    logic              reset_meta;
    logic              reset_n;

    logic [31:0]       msb;
    logic [31:0]       lsb;
    logic [15:0]       err;

    logic              trim_start;
    logic              trim_active;
    logic              trim_done;
    logic              trim_range_error;
    logic signed [7:0] cal_t2, cal_t1, cal_t0, cal_e;
    logic signed [7:0] off_t2, off_t1, off_t0, off_e;

    logic signed [7:0] code_t2, code_t1, code_t0, code_e;
    logic signed [7:0] dlev, dlow, mid, third;
    logic signed [6:0] disagree;
    logic              word_low, word_scan, word_blank;
    logic signed [7:0] cg_code;

    logic              vote_enable;
    logic [1:0]        loop_gear;
    logic signed [4:0] vote;
    logic signed [15:0] integral;
    logic [21:0]       accumulator;

    logic              boost_start, boost_done, boost_top_low, boost_hold;
    logic              boost_narrow;
    logic [SETTING_BITS-1:0] setting;
    logic              boost_scan;
    logic signed [7:0] boost_level;
    logic              scan;
    logic signed [7:0] scan_level;

    logic              line_start, line_done, line_range_error, line_hold, line_narrow;
    logic signed [7:0] park_level;
    logic [2:0]        probe;
    logic signed [7:0] probe_code;
    logic signed [11:0] relation_t2, relation_t1, relation_t0;
    logic              lines_again;
    logic [6:0]        opening;

    logic              adapt, locked, run;
    logic              restart;
    logic [2:0]        state;

    logic              prbs_check, prbs_clear, cg_trim_enable, wide_loop;
    logic signed [7:0] top_minimum;
    logic [15:0]       prbs_errors;
    logic [15:0]       status;

    // reset release on ck2g
    always_ff @(posedge ck2g or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    rx_deser deser (
        .ck2g, .rst_n(reset_n), .beat, .clk500, .msb, .lsb, .err
    );

    // rx_offcal, rx_linecal and rx_boost start afresh with every training, and stop where run falls
    assign restart = trim_start || !run;

    rx_offcal offcal (
        .clk(clk500), .rst_n(reset_n), .clear(!run), .start(trim_start), .msb, .lsb, .err,
        .active(trim_active), .done(trim_done), .range_error(trim_range_error),
        .cal_t2, .cal_t1, .cal_t0, .cal_e, .off_t2, .off_t1, .off_t0, .off_e, .trim
    );

    // E is parked for rx_boost's scan and for the line calibration, which never overlap
    assign scan       = boost_scan || line_hold;
    assign scan_level = line_hold ? park_level : boost_level;

    rx_dlev #(.DWELL_WORDS(DWELL_WORDS)) dlev_adapt (
        .clk(clk500), .rst_n(reset_n), .msb, .lsb, .err, .adapt, .cal,
        .cal_t2, .cal_t1, .cal_t0, .cal_e, .relation_t2, .relation_t1, .relation_t0, .off_e,
        .probe, .probe_code, .scan, .scan_level, .cg_trim_enable,
        .boost_kept(state == 3'd3 || state == 3'd4),
        .code_t2, .code_t1, .code_t0, .code_e,
        .dac_t2(line_t2), .dac_t1(line_t1), .dac_t0(line_t0), .dac_e(line_e), .dac_cg(cg_trim),
        .dlev, .dlow, .mid, .third, .word_low, .word_scan, .word_blank, .balance(disagree),
        .cg_trim(cg_code), .top_high, .bottom_low
    );

    // the lines are calibrated a second time once the boost step has run since the trim
    always_ff @(posedge clk500 or negedge reset_n) begin
        if (!reset_n)
            lines_again <= 1'b0;
        else if (state == 3'd1)
            lines_again <= 1'b0;
        else if (state == 3'd2)
            lines_again <= 1'b1;
    end

    rx_linecal lines (
        .clk(clk500), .rst_n(reset_n), .clear(restart), .start(line_start), .again(lines_again),
        .disagree, .dlev, .dlow, .mid, .third, .off_t2, .off_t1, .off_t0, .code_t2, .code_t1, .code_t0,
        .hold(line_hold), .narrow(line_narrow), .park_level, .probe, .probe_code, .done(line_done),
        .range_error(line_range_error), .relation_t2, .relation_t1, .relation_t0
    );

    // no votes in calibration, in a scan window or a line's calibration (both through scan), across
    // a jump of E, at a level stopped at E's full scale or while the levels move after a change of
    // boost; the votes at the other level go on
    assign vote_enable = adapt && !cal && !scan && !word_scan && !word_blank && (!top_high || word_low)
                      && (!bottom_low || !word_low) && !boost_hold;

    // Loop gears: wide to pull in, quiet through rx_boost's scan and the lock check, tracking once
    // ready. The tracking gains come only after the lock check, because their integral step is
    // strong enough that a loop not yet caught would walk its integral off on them. The lock check
    // runs on the quiet gear because the wide gear's limit cycle (half a code a vote, three words
    // of latency) correlates the votes from word to word, which the check reads as a slip.
    // The line calibration pulls in as the boost step's settle does.
    assign loop_gear = wide_loop ? 2'd0 : ready ? 2'd1
                     : (boost_narrow || state == 3'd3 || (state == 3'd6 && line_narrow)) ? 2'd2 : 2'd0;

    rx_mmpd mmpd (
        .clk(clk500), .rst_n(reset_n), .msb, .lsb, .err, .enable(vote_enable), .at_low(word_low),
        .vote
    );

    rx_loop loop (
        .clk(clk500), .rst_n(reset_n), .vote, .gear(loop_gear), .pi_gray, .integral,
        .accumulator
    );

    rx_boost #(.SETTINGS(BOOST_SETTINGS), .SETTLE_WORDS(BOOST_SETTLE_WORDS)) boost_choice (
        .clk(clk500), .rst_n(reset_n), .clear(restart), .start(boost_start), .msb, .lsb, .err, .word_scan,
        .word_blank, .dlev, .dlow, .mid, .top_minimum, .boost(setting), .scan(boost_scan),
        .scan_level(boost_level),
        .done(boost_done), .hold(boost_hold), .narrow(boost_narrow),
        .top_low(boost_top_low), .opening
    );

    rx_seq #(
        .TRIM_TIMEOUT(TRIM_TIMEOUT), .BOOST_TIMEOUT(BOOST_TIMEOUT), .LINE_TIMEOUT(LINE_TIMEOUT),
        .LOCK_TIMEOUT(LOCK_TIMEOUT)
    ) seq (
        .clk(clk500), .rst_n(reset_n), .run, .trim_done, .trim_range_error, .boost_done,
        .boost_top_low, .line_done, .line_range_error, .vote, .dlev, .dlow, .integral, .top_high, .bottom_low, .cal,
        .trim_start, .boost_start, .line_start, .adapt, .locked, .ready, .beyond_reach, .state
    );

    rx_prbs prbs (
        .clk(clk500), .rst_n(reset_n), .check(prbs_check), .clear(prbs_clear), .msb, .lsb,
        .pattern_msb, .pattern_lsb, .errors(prbs_errors)
    );

    // rx_ctle's sections as a thermometer: bit i closes with every setting above i
    always_comb
        for (int i = 0; i < BOOST_SETTINGS - 1; i++)
            boost[i] = 32'(setting) > i;

    assign status = {4'd0, bottom_low, 3'(setting), state, trim_active, locked, top_high, beyond_reach, ready};

    rx_regs regs (
        .clk(clk500), .rst_n(reset_n), .address, .write_data, .write, .read_data, .run,
        .prbs_check, .prbs_clear, .cg_trim_enable, .wide_loop, .top_minimum, .status, .accumulator,
        .integral,
        .dlev, .dlow, .code_t2, .code_t1, .code_t0, .code_e, .off_t2, .off_t1, .off_t0, .off_e,
        .prbs_errors, .opening, .cg_trim(cg_code), .trim
    );

endmodule
