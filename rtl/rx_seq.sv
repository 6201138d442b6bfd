// Training sequence: offset trim with cal = 1, each threshold line calibrated against E, the boost
// choice, the lines calibrated again at the kept setting, then lock and ready. Lock is
// declared after the boost choice when, in two windows in a row, the votes balance and are
// uncorrelated from word to word, dLev and dLow move by at most a code and the integral is steady
// and off its limit; ready, and with it the loop's tracking gains, follows. Once ready only the eye
// seen through E is watched: READY falls back to LOCK after two windows in which dLev or dLow lies
// more than a few codes from its value at lock, or the integral sits at its limit. Every step
// times out in words, and a time-out, a trim at the end of its range, a line calibrated to the end
// of its range, a top level below the minimum at every boost or both levels stopped at E's full
// scale raises beyond_reach. After each edge of cal the front end is left CAL_SETTLE_WORDS to
// settle before the trim or the adaptation starts. run low returns every step to IDLE, and the next
// training starts with beyond_reach cleared.
module rx_seq #(
    // five of the front end's longest settling time constant after a cal edge, with margin
    parameter int CAL_SETTLE_WORDS = 1024,
    parameter int TRIM_TIMEOUT     = 16384,
    parameter int BOOST_TIMEOUT    = 32768,
    parameter int LINE_TIMEOUT     = 8192,
    parameter int LOCK_TIMEOUT     = 8192,
    parameter int LOCK_WINDOW      = 256,
    parameter int LEVEL_STEADY     = 1,
    parameter int INTEGRAL_STEADY  = 1024,
    parameter int INTEGRAL_PINNED  = 31744,
    parameter int READY_MARGIN     = 4,
    parameter int READY_MISSES     = 2,
    parameter int CORRELATION_SHARE = 5
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               trim_done,
    input  logic               trim_range_error,
    input  logic               boost_done,
    input  logic               boost_top_low,
    input  logic               line_done,
    input  logic               line_range_error,
    input  logic signed [4:0]  vote,
    input  logic signed [7:0]  dlev,
    input  logic signed [7:0]  dlow,
    input  logic signed [15:0] integral,
    input  logic               top_high,
    input  logic               bottom_low,
    output logic               cal,
    output logic               trim_start,
    output logic               boost_start,
    output logic               line_start,
    output logic               adapt,
    output logic               locked,
    output logic               ready,
    output logic               beyond_reach,
    output logic [2:0]         state
);

    // the line calibration comes last in the encoding, so the status and the benches keep the
    // numbers of the other steps
    typedef enum logic [2:0] {IDLE, TRIM, BOOST, LOCK, READY, STOPPED, LINES} step_t;

    step_t              step;
    logic [15:0]        timer;
    logic               timed_out;
    logic [15:0]        settle;
    logic               settling;

    logic [15:0]        window;
    logic signed [12:0] balance;
    logic [11:0]        weight;
    logic signed [15:0] power;
    logic signed [15:0] correlation;
    logic signed [4:0]  vote_last;
    logic               have_last;
    logic signed [7:0]  dlev_last;
    logic signed [7:0]  dlow_last;
    logic signed [15:0] integral_last;
    logic signed [7:0]  dlev_lock;
    logic signed [7:0]  dlow_lock;
    logic               settled;
    logic [1:0]         misses;
    logic               lines_final;

    logic               counting;
    logic               window_end;
    logic               balanced;
    logic               uncorrelated;
    logic               levels_steady;
    logic               integral_steady;
    logic               pinned;
    logic               pinned_last;
    logic               steady;
    logic               eye_failed;
    logic               lost;
    logic               unreachable;
    logic [3:0]         magnitude;

    function automatic logic [16:0] distance(input logic signed [16:0] a, input logic signed [16:0] b);
        distance = a > b ? 17'(a - b) : 17'(b - a);
    endfunction

    always_comb begin
        counting   = adapt && (step == LOCK || step == READY);
        magnitude  = 4'(vote < 0 ? -vote : vote);
        window_end = 32'(window) == LOCK_WINDOW - 1;

        balanced = 32'(weight) >= LOCK_WINDOW / 4
                && 4 * (balance < 0 ? -32'(balance) : 32'(balance)) <= 32'(weight);
        // A steady slip averages its votes out and its levels over the phases, so it passes the
        // balance and steadiness tests, but its votes come in runs of one sign.
        // signed on both sides, so that a negative correlation passes
        uncorrelated = CORRELATION_SHARE * 32'(correlation) <= 32'(power);
        levels_steady = have_last
                     && 32'(distance(17'(dlev), 17'(dlev_last))) <= LEVEL_STEADY
                     && 32'(distance(17'(dlow), 17'(dlow_last))) <= LEVEL_STEADY;
        integral_steady = have_last && 32'(distance(17'(integral), 17'(integral_last))) <= INTEGRAL_STEADY;
        pinned      = 32'(distance(17'(integral), 17'sd0)) >= INTEGRAL_PINNED;
        pinned_last = 32'(distance(17'(integral_last), 17'sd0)) >= INTEGRAL_PINNED;
        steady      = balanced && uncorrelated && levels_steady && integral_steady && !pinned;

        // Tracked jitter swings the integral and unbalances the votes, so once ready only the
        // levels and a pinned integral count. With top_high rx_dlev parks E at dLow from LOCK on
        // and dLev holds, so there only dLow and the integral can fail the eye.
        eye_failed = 32'(distance(17'(dlev), 17'(dlev_lock))) > READY_MARGIN
                  || 32'(distance(17'(dlow), 17'(dlow_lock))) > READY_MARGIN
                  || (pinned && pinned_last && have_last);
        lost       = step == READY && 32'(misses) >= READY_MISSES;

        // with both levels stopped no word votes
        unreachable = adapt && top_high && bottom_low
                   && (step == LINES || step == BOOST || step == LOCK || step == READY);

        case (step)
            TRIM:    timed_out = 32'(timer) >= TRIM_TIMEOUT - 1;
            BOOST:   timed_out = 32'(timer) >= BOOST_TIMEOUT - 1;
            LINES:   timed_out = 32'(timer) >= LINE_TIMEOUT - 1;
            LOCK:    timed_out = 32'(timer) >= LOCK_TIMEOUT - 1;
            default: timed_out = 1'b0;
        endcase
    end

    // lock detector and the eye check after ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window        <= '0;
            balance       <= '0;
            weight        <= '0;
            power         <= '0;
            correlation   <= '0;
            vote_last     <= '0;
            have_last     <= 1'b0;
            dlev_last     <= '0;
            dlow_last     <= '0;
            integral_last <= '0;
            dlev_lock     <= '0;
            dlow_lock     <= '0;
            settled       <= 1'b0;
            locked        <= 1'b0;
            misses        <= '0;
        end else if (!counting || lost) begin
            window      <= '0;
            balance     <= '0;
            weight      <= '0;
            power       <= '0;
            correlation <= '0;
            vote_last   <= '0;
            have_last <= 1'b0;
            settled   <= 1'b0;
            locked    <= 1'b0;
            misses    <= '0;
        end else if (window_end) begin
            window        <= '0;
            balance       <= '0;
            weight        <= '0;
            power         <= '0;
            correlation   <= '0;
            vote_last     <= vote;
            have_last     <= 1'b1;
            dlev_last     <= dlev;
            dlow_last     <= dlow;
            integral_last <= integral;
            if (step == LOCK) begin
                settled <= steady;
                locked  <= steady && settled;
                if (steady && settled) begin
                    dlev_lock <= dlev;
                    dlow_lock <= dlow;
                end
            end else if (!eye_failed) begin
                misses <= '0;
            end else if (32'(misses) < READY_MISSES) begin
                misses <= misses + 2'd1;
            end
        end else begin
            window  <= window + 16'd1;
            balance <= balance + 13'(vote);
            weight  <= weight + 12'(magnitude);
            power   <= power + 16'(magnitude * magnitude);
            correlation <= correlation + 16'(vote * vote_last);
            vote_last <= vote;
        end
    end

    // steps
    // While the front end settles after a cal edge the step's time-out is held at zero.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            timer        <= '0;
            settle       <= '0;
            settling     <= 1'b0;
            cal          <= 1'b0;
            trim_start   <= 1'b0;
            boost_start  <= 1'b0;
            line_start   <= 1'b0;
            lines_final  <= 1'b0;
            adapt        <= 1'b0;
            ready        <= 1'b0;
            beyond_reach <= 1'b0;
        end else begin
            timer       <= timer + 16'd1;
            trim_start  <= 1'b0;
            boost_start <= 1'b0;
            line_start  <= 1'b0;
            if (!run && step != IDLE) begin
                step     <= IDLE;
                cal      <= 1'b0;
                adapt    <= 1'b0;
                ready    <= 1'b0;
                settling <= 1'b0;
            end else if (timed_out || unreachable) begin
                beyond_reach <= 1'b1;
                step         <= STOPPED;
                cal          <= 1'b0;
                ready        <= 1'b0;
                settling     <= 1'b0;
            end else begin
                case (step)
                    IDLE: if (run) begin
                        beyond_reach <= 1'b0;
                        lines_final  <= 1'b0;
                        step         <= TRIM;
                        cal          <= 1'b1;
                        timer        <= '0;
                        settle       <= '0;
                        settling     <= 1'b1;
                    end
                    TRIM: if (settling) begin
                        timer <= '0;
                        if (32'(settle) >= CAL_SETTLE_WORDS - 1) begin
                            settling   <= 1'b0;
                            trim_start <= 1'b1;
                        end else begin
                            settle <= settle + 16'd1;
                        end
                    end else if (trim_done && !trim_start) begin
                        cal   <= 1'b0;
                        timer <= '0;
                        if (trim_range_error) begin
                            beyond_reach <= 1'b1;
                            step         <= STOPPED;
                        end else begin
                            step     <= LINES;
                            settle   <= '0;
                            settling <= 1'b1;
                        end
                    end
                    BOOST: if (boost_done && !boost_start) begin
                        timer <= '0;
                        if (boost_top_low) begin
                            beyond_reach <= 1'b1;
                            step         <= STOPPED;
                        end else begin
                            lines_final <= 1'b1;
                            line_start  <= 1'b1;
                            step        <= LINES;
                        end
                    end
                    // the first entry waits out cal's falling edge before anything adapts
                    LINES: if (settling) begin
                        timer <= '0;
                        if (32'(settle) >= CAL_SETTLE_WORDS - 1) begin
                            settling   <= 1'b0;
                            adapt      <= 1'b1;
                            line_start <= 1'b1;
                        end else begin
                            settle <= settle + 16'd1;
                        end
                    end else if (line_done && !line_start) begin
                        timer <= '0;
                        if (line_range_error) begin
                            beyond_reach <= 1'b1;
                            step         <= STOPPED;
                        end else if (!lines_final) begin
                            boost_start <= 1'b1;
                            step        <= BOOST;
                        end else begin
                            step <= LOCK;
                        end
                    end
                    LOCK: if (locked) begin
                        ready <= 1'b1;
                        step  <= READY;
                    end
                    READY: if (lost) begin
                        ready <= 1'b0;
                        timer <= '0;
                        step  <= LOCK;
                    end
                    default: ;
                endcase
            end
        end
    end

    assign state = step;

endmodule
