// Calibration of each threshold line against E, run before the boost choice and again at the kept
// setting, each time after the loops have settled. For T2, T1 and T0 in turn, E is parked on the
// data level above the line and then on the one below, and the line's code steps one code a window
// toward the point where its decisions and E's agree on the same symbols. The line's relation to
// E's codes is the mean code it dithers over less E's level, averaged over both points, so it
// holds at the line's own level midway between them.
module rx_linecal #(
    parameter int SETTLE_WORDS    = 4,
    parameter int COUNT_WORDS     = 4,
    parameter int TRACK_WINDOWS   = 32,
    parameter int RETURN_WORDS    = 64,
    parameter int LEVEL_WORDS     = 1024
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               start,
    input  logic [31:0]        msb,
    input  logic [31:0]        lsb,
    input  logic [15:0]        err,
    input  logic signed [7:0]  dlev,
    input  logic signed [7:0]  dlow,
    input  logic signed [7:0]  mid,
    input  logic signed [7:0]  off_t2,
    input  logic signed [7:0]  off_t1,
    input  logic signed [7:0]  off_t0,
    input  logic signed [7:0]  code_t2,
    input  logic signed [7:0]  code_t1,
    input  logic signed [7:0]  code_t0,
    output logic               hold,
    output logic               narrow,
    output logic signed [7:0]  park_level,
    output logic [2:0]         probe,
    output logic signed [7:0]  probe_code,
    output logic               done,
    output logic               range_error,
    output logic signed [12:0] relation_t2,
    output logic signed [12:0] relation_t1,
    output logic signed [12:0] relation_t0
);

    // The line's code less E's level is summed over the last 16 windows of a point, so a sum
    // carries 4 fractional bits and a relation, summed over two points, 5.
    localparam int AVERAGE_WINDOWS = 16;
    localparam int WINDOW_WORDS    = SETTLE_WORDS + COUNT_WORDS;
    localparam int LAST_WINDOW     = TRACK_WINDOWS + AVERAGE_WINDOWS - 1;

    typedef enum logic [2:0] {IDLE, LEVELS, ENTER, PROBE, RETURN, FINISHED} stage_t;

    stage_t             stage;
    logic [1:0]         line;
    logic               point;
    logic [11:0]        timer;
    logic [5:0]         window;
    logic signed [9:0]  balance;
    logic signed [12:0] sum;
    logic signed [12:0] upper_sum;
    logic signed [6:0]  moved;
    logic signed [12:0] measured [3];
    logic [2:0]         calibrated;

    logic signed [7:0]  code_now;
    logic signed [12:0] relation_now;
    logic signed [5:0]  word_balance;
    logic signed [9:0]  total;
    logic [8:0]         spread;
    logic signed [7:0]  sixth;
    logic signed [7:0]  level_upper;
    logic signed [7:0]  level_lower;
    logic signed [12:0] sum_next;
    logic               park_step;
    logic signed [6:0]  moved_next;
    logic               park_end;
    logic signed [12:0] relation_next;
    logic               window_end;
    logic               averaging;

    function automatic logic signed [7:0] saturate(input logic signed [9:0] value);
        if (value > 10'sd63)
            saturate = 8'sd63;
        else if (value < -10'sd63)
            saturate = -8'sd63;
        else
            saturate = 8'(value);
    endfunction

    // a line's code at a level of E, rounded half up
    function automatic logic signed [7:0] place(input logic signed [12:0] relation,
                                                input logic signed [7:0] level);
        logic signed [15:0] fine;
        fine  = 16'(relation) + (16'(level) <<< 5) + 16'sd16;
        place = saturate(10'(fine >>> 5));
    endfunction

    // relation of each line, offset register until calibrated
    assign relation_t2 = calibrated[0] ? measured[0] : 13'(off_t2) <<< 5;
    assign relation_t1 = calibrated[1] ? measured[1] : 13'(off_t1) <<< 5;
    assign relation_t0 = calibrated[2] ? measured[2] : 13'(off_t0) <<< 5;

    // Levels either side of each line: +3 and +1 for T2, +1 and -1 for T1, -1 and -3 for T0, with
    // +1 and -1 a sixth of the spread from mid. E is not parked at the line's own level because
    // inside an open sub-eye no symbol falls between the two thresholds, so their decisions agree
    // over the whole opening; on a data level they part within a code.
    assign spread = dlev > dlow ? 9'(10'(dlev) - 10'(dlow)) : 9'd0;
    assign sixth  = 8'((spread + 9'd3) / 9'd6);

    always_comb begin
        case (line)
            2'd0: begin
                code_now     = code_t2;
                relation_now = relation_t2;
                level_upper  = dlev;
                level_lower  = mid + sixth;
            end
            2'd1: begin
                code_now     = code_t1;
                relation_now = relation_t1;
                level_upper  = mid + sixth;
                level_lower  = mid - sixth;
            end
            default: begin
                code_now     = code_t0;
                relation_now = relation_t0;
                level_upper  = mid - sixth;
                level_lower  = dlow;
            end
        endcase
    end

    // decisions of the line and of E on the even symbols
    // T2 and T0 are read through the Gray bits, which is exact while T1 lies between them: above T1
    // the lsb is not T2, and below it the lsb is T0.
    always_comb begin
        word_balance = '0;
        for (int i = 0; i < 16; i++) begin
            logic line_high;
            case (line)
                2'd0:    line_high = msb[2 * i] && !lsb[2 * i];
                2'd1:    line_high = msb[2 * i];
                default: line_high = msb[2 * i] || lsb[2 * i];
            endcase
            if (line_high && !err[i])
                word_balance = word_balance + 6'sd1;
            else if (!line_high && err[i])
                word_balance = word_balance - 6'sd1;
        end
        total      = balance + 10'(word_balance);
        window_end = stage == PROBE && code_now == probe_code && 32'(timer) == WINDOW_WORDS - 1;
        averaging  = 32'(window) >= TRACK_WINDOWS;
        sum_next   = averaging ? sum + 13'(probe_code) - 13'(park_level) : sum;
        // two sums over 16 windows of the line's code less E's level make 32 times the mean
        relation_next = upper_sum + sum_next;
        // E moves instead of the line while the line sits at the end of its range, and until E is
        // back where it started
        park_step  = total != 0 && ((probe_code == 8'sd63 && (total > 0 || moved < 0))
                                 || (probe_code == -8'sd63 && (total < 0 || moved > 0)));
        moved_next = total > 0 ? moved - 7'sd1 : moved + 7'sd1;
        park_end   = (moved_next < 0 ? -32'(moved_next) : 32'(moved_next)) > 32'(sixth >>> 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage       <= IDLE;
            line        <= '0;
            point       <= 1'b0;
            timer       <= '0;
            window      <= '0;
            balance     <= '0;
            moved       <= '0;
            sum         <= '0;
            upper_sum   <= '0;
            park_level  <= '0;
            probe_code  <= '0;
            range_error <= 1'b0;
            calibrated  <= '0;
            for (int i = 0; i < 3; i++)
                measured[i] <= '0;
        end else if (clear) begin
            stage       <= IDLE;
            range_error <= 1'b0;
            calibrated  <= '0;
        end else begin
            timer <= timer + 12'd1;
            case (stage)
                IDLE, FINISHED: if (start) begin
                    stage       <= LEVELS;
                    line        <= 2'd0;
                    timer       <= '0;
                    range_error <= 1'b0;
                end

                // loops pull in and the levels settle, with E on its own schedule
                LEVELS: if (32'(timer) >= LEVEL_WORDS - 1)
                    stage <= ENTER;

                // E to the level above the line, and the line to its code there
                ENTER: begin
                    stage      <= PROBE;
                    point      <= 1'b0;
                    timer      <= '0;
                    window     <= '0;
                    moved      <= '0;
                    balance    <= '0;
                    sum        <= '0;
                    park_level <= level_upper;
                    probe_code <= place(relation_now, level_upper);
                end

                // one window a code: the line settles, then its decisions are counted against E's
                PROBE: begin
                    if (code_now != probe_code) begin
                        timer   <= '0;
                        balance <= '0;
                    end else if (32'(timer) >= SETTLE_WORDS) begin
                        balance <= total;
                    end

                    if (window_end) begin
                        timer   <= '0;
                        balance <= '0;
                        window  <= window + 6'd1;
                        sum     <= sum_next;
                        // The line reads high where E reads low, so it lies below E. A line whose
                        // own step cannot reach the outer level brings E in toward it instead, by
                        // at most half the way to the sub-eye's middle, so E stays on the level.
                        if (park_step && park_end) begin
                            range_error <= 1'b1;
                        end else if (park_step) begin
                            moved      <= moved_next;
                            park_level <= total > 0 ? park_level - 8'sd1 : park_level + 8'sd1;
                        end else if (total > 0) begin
                            probe_code <= probe_code + 8'sd1;
                        end else if (total < 0) begin
                            probe_code <= probe_code - 8'sd1;
                        end

                        if (32'(window) == LAST_WINDOW && !point) begin
                            // the lower point starts from the upper one's offset
                            point       <= 1'b1;
                            window      <= '0;
                            moved       <= '0;
                            sum         <= '0;
                            upper_sum   <= sum_next;
                            park_level  <= level_lower;
                            probe_code  <= saturate(10'((sum_next + 13'sd8) >>> 4) + 10'(level_lower));
                        end else if (32'(window) == LAST_WINDOW) begin
                            measured[line]   <= relation_next;
                            calibrated[line] <= 1'b1;
                            stage            <= RETURN;
                            timer            <= '0;
                        end
                    end
                end

                // The line moves back to its place with E still parked. The loop is not let
                // run between lines, because a short relock after a hold moves the integral
                // more than the hold drifts on it.
                RETURN: if (32'(timer) >= RETURN_WORDS - 1) begin
                    timer <= '0;
                    if (line == 2'd2) begin
                        stage <= FINISHED;
                    end else begin
                        stage <= ENTER;
                        line  <= line + 2'd1;
                    end
                end

                default: stage <= IDLE;
            endcase
        end
    end

    assign hold   = stage == ENTER || stage == PROBE || stage == RETURN;
    assign narrow = stage != LEVELS || 32'(timer) >= LEVEL_WORDS / 2;
    assign probe = stage == PROBE ? 3'(1) << line : 3'd0;
    assign done  = stage == FINISHED;

endmodule
