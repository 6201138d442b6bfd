// Boost choice. At each setting the loops run for a while, then the top sub-eye is read by
// stepping E down from dLev, one code a window, and counting windows in which no +3 symbol
// falls below E and no +1 symbol rises above it. In a window rx_mmpd and rx_dlev hold while the
// integral register keeps turning the phase, and E returns to dLev between windows so that the
// loop relocks. The setting with the most clean windows is kept, the lower one on a tie. The loop
// pulls in on its wide gains in the first half of each settle and reads the eye on its narrow
// ones, so that its dither does not smear the scan. After every change of setting, the scan's
// and the final one back to the kept setting, the votes hold until dLev and dLow are steady at
// the new levels, because E left at the old top level sees no +3 symbol above it and its votes
// carry no timing. Ahead of the first setting the loop pulls in on its wide gains alone for
// PULL_IN_WORDS, because it starts from its reset integral and, off frequency, slips by about half
// a UI before the integral catches up. clear returns it to IDLE with the lowest setting, so that a
// scan left half done never holds votes or switches the CTLE in the next training.
module rx_boost #(
    parameter int SETTINGS     = 2,
    parameter int PULL_IN_WORDS = 1024,
    parameter int SETTLE_WORDS = 2048,
    parameter int WINDOW_WORDS = 32,
    parameter int RELOCK_WORDS = 32,
    parameter int MAX_STEPS    = 63,
    parameter int LEVEL_WORDS  = 128,
    parameter int LEVEL_CHECKS = 16,
    localparam int BITS        = SETTINGS > 2 ? $clog2(SETTINGS) : 1
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              start,
    input  logic [31:0]       msb,
    input  logic [31:0]       lsb,
    input  logic [15:0]       err,
    input  logic              word_scan,
    input  logic              word_blank,
    input  logic signed [7:0] dlev,
    input  logic signed [7:0] dlow,
    input  logic signed [7:0] mid,
    input  logic signed [7:0] top_minimum,
    output logic [BITS-1:0]   boost,
    output logic              scan,
    output logic signed [7:0] scan_level,
    output logic              done,
    output logic              hold,
    output logic              narrow,
    output logic              top_low,
    output logic [6:0]        opening
);

    typedef enum logic [3:0] {IDLE, SETTLE, WINDOW, RELOCK, CHOOSE, LEVELS, FINISHED, STALLED, PULL_IN} stage_t;

    stage_t             stage;
    logic [BITS-1:0]    setting;
    logic [15:0]        timer;
    logic [6:0]         step;
    logic [6:0]         clean;
    logic signed [7:0]  base;
    logic               top_crossed;
    logic               inner_crossed;
    logic [6:0]         best;
    logic [BITS-1:0]    best_setting;
    logic               all_low;
    logic               top_seen;
    logic               inner_seen;
    logic               last_step;
    logic               top_now;
    logic               inner_now;
    logic               returning;
    logic [7:0]         checks;
    logic signed [7:0]  dlev_most, dlev_least, dlow_most, dlow_least;
    logic signed [7:0]  dlev_most_next, dlev_least_next, dlow_most_next, dlow_least_next;
    logic               steady;

    function automatic logic signed [7:0] larger(input logic signed [7:0] a, input logic signed [7:0] b);
        larger = a > b ? a : b;
    endfunction

    function automatic logic signed [7:0] smaller(input logic signed [7:0] a, input logic signed [7:0] b);
        smaller = a < b ? a : b;
    endfunction

    always_comb begin
        top_seen   = 1'b0;
        inner_seen = 1'b0;
        for (int i = 0; i < 16; i++) begin
            if (msb[2 * i] && !lsb[2 * i] && !err[i])
                top_seen = 1'b1;
            if (msb[2 * i] && lsb[2 * i] && err[i])
                inner_seen = 1'b1;
        end
        top_now   = word_scan && !word_blank && top_seen;
        inner_now = word_scan && !word_blank && inner_seen;
        // signed throughout: an unsigned step made mid = -2 read as 511 and ended every scan at once
        last_step = inner_crossed || inner_now || 32'(step) >= MAX_STEPS
                 || int'(base) - int'(step) <= int'(mid) + 1;

        // spread of each level over the check so far
        dlev_most_next  = larger(dlev_most, dlev);
        dlev_least_next = smaller(dlev_least, dlev);
        dlow_most_next  = larger(dlow_most, dlow);
        dlow_least_next = smaller(dlow_least, dlow);
        steady = 9'(dlev_most_next) - 9'(dlev_least_next) <= 9'sd1
              && 9'(dlow_most_next) - 9'(dlow_least_next) <= 9'sd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage         <= IDLE;
            setting       <= '0;
            timer         <= '0;
            step          <= 7'd1;
            clean         <= '0;
            base          <= '0;
            top_crossed   <= 1'b0;
            inner_crossed <= 1'b0;
            best          <= '0;
            best_setting  <= '0;
            all_low       <= 1'b1;
            boost         <= '0;
            scan          <= 1'b0;
            scan_level    <= '0;
            top_low       <= 1'b0;
            opening       <= '0;
            returning     <= 1'b0;
            checks        <= '0;
            dlev_most     <= '0;
            dlev_least    <= '0;
            dlow_most     <= '0;
            dlow_least    <= '0;
        end else if (clear) begin
            stage      <= IDLE;
            setting    <= '0;
            boost      <= '0;
            scan       <= 1'b0;
            scan_level <= '0;
            top_low    <= 1'b0;
            opening    <= '0;
            returning  <= 1'b0;
        end else begin
            timer <= timer + 16'd1;
            case (stage)
                IDLE, FINISHED, STALLED: begin
                    if (start) begin
                        stage   <= PULL_IN;
                        setting <= '0;
                        boost   <= '0;
                        timer   <= '0;
                        best    <= '0;
                        best_setting <= '0;
                        all_low <= 1'b1;
                    end
                end

                // wide gains only, at the first setting
                PULL_IN: begin
                    if (32'(timer) >= PULL_IN_WORDS - 1) begin
                        stage <= SETTLE;
                        timer <= '0;
                    end
                end

                // loops settle at this setting
                SETTLE: begin
                    if (32'(timer) >= SETTLE_WORDS - 1) begin
                        base       <= dlev;
                        if (dlev >= top_minimum)
                            all_low <= 1'b0;
                        step       <= 7'd1;
                        clean      <= '0;
                        scan       <= 1'b1;
                        scan_level <= dlev - 8'sd1;
                        stage      <= WINDOW;
                        timer      <= '0;
                        top_crossed   <= 1'b0;
                        inner_crossed <= 1'b0;
                    end
                end

                // one threshold step
                WINDOW: begin
                    if (top_now)
                        top_crossed <= 1'b1;
                    if (inner_now)
                        inner_crossed <= 1'b1;
                    if (32'(timer) >= WINDOW_WORDS - 1) begin
                        scan  <= 1'b0;
                        timer <= '0;
                        if (!top_crossed && !inner_crossed && !top_now && !inner_now)
                            clean <= clean + 7'd1;
                        if (last_step)
                            stage <= CHOOSE;
                        else
                            stage <= RELOCK;
                    end
                end

                // E back at dLev
                RELOCK: begin
                    if (32'(timer) >= RELOCK_WORDS - 1) begin
                        step          <= step + 7'd1;
                        scan          <= 1'b1;
                        scan_level    <= base - 8'(step) - 8'sd1;
                        top_crossed   <= 1'b0;
                        inner_crossed <= 1'b0;
                        timer         <= '0;
                        stage         <= WINDOW;
                    end
                end

                // next setting, or back to the best one
                CHOOSE: begin
                    if (clean > best || setting == '0) begin
                        best         <= clean;
                        best_setting <= setting;
                    end
                    timer      <= '0;
                    checks     <= '0;
                    dlev_most  <= dlev;
                    dlev_least <= dlev;
                    dlow_most  <= dlow;
                    dlow_least <= dlow;
                    stage      <= LEVELS;
                    returning  <= 32'(setting) == SETTINGS - 1;
                    if (32'(setting) != SETTINGS - 1) begin
                        setting <= setting + 1'b1;
                        boost   <= setting + 1'b1;
                    end
                end

                // votes held until dLev and dLow are steady at the new setting
                LEVELS: begin
                    dlev_most  <= dlev_most_next;
                    dlev_least <= dlev_least_next;
                    dlow_most  <= dlow_most_next;
                    dlow_least <= dlow_least_next;
                    if (32'(timer) >= LEVEL_WORDS - 1) begin
                        timer      <= '0;
                        checks     <= checks + 8'd1;
                        dlev_most  <= dlev;
                        dlev_least <= dlev;
                        dlow_most  <= dlow;
                        dlow_least <= dlow;
                        if (steady && returning)
                            stage <= FINISHED;
                        else if (steady)
                            stage <= SETTLE;
                        else if (32'(checks) >= LEVEL_CHECKS - 1)
                            stage <= STALLED;
                    end
                end

                default: stage <= IDLE;
            endcase

            // the setting with the widest opening
            if (stage == CHOOSE && 32'(setting) == SETTINGS - 1) begin
                boost   <= (clean > best) ? setting : best_setting;
                opening <= (clean > best) ? clean : best;
                top_low <= all_low;
            end
        end
    end

    // A setting whose levels never settle stalls here with the votes held, and rx_seq's time-out
    // for the boost step raises beyond_reach.
    assign done   = stage == FINISHED;
    assign hold   = stage == LEVELS || stage == STALLED;
    assign narrow = (stage == SETTLE && 32'(timer) >= SETTLE_WORDS / 2) || stage == WINDOW
                 || stage == RELOCK;

endmodule
