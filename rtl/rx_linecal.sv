// Calibration of each threshold line against E, run before the boost choice and again at the kept
// setting, each time after the loops have settled. For T2, T1 and T0 in turn, E is parked on the
// outer data level next to the line and then on the inner one, and the line's code steps one code
// a window toward the point where its decisions and E's agree on the same symbols. Once the steps
// turn, the line's code less E's level is averaged over 8 windows at each point, and the mean of
// both points is the line's relation to E's codes at its own level, in 1/16 code.
module rx_linecal #(
    parameter int LEVEL_WORDS   = 1024,
    parameter int AGAIN_WORDS   = 256,
    parameter int SETTLE_WORDS  = 4,
    parameter int COUNT_WORDS   = 4,
    parameter int TRACK_WINDOWS = 48,
    parameter int RETURN_WORDS  = 32
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               start,
    input  logic               again,
    input  logic signed [6:0]  disagree,
    input  logic signed [7:0]  dlev,
    input  logic signed [7:0]  dlow,
    input  logic signed [7:0]  mid,
    input  logic signed [7:0]  third,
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
    output logic signed [11:0] relation_t2,
    output logic signed [11:0] relation_t1,
    output logic signed [11:0] relation_t0
);

    localparam int WINDOW_WORDS = SETTLE_WORDS + COUNT_WORDS;

    typedef enum logic [2:0] {IDLE, LEVELS, ENTER, START, PROBE, RETURN, FINISHED} stage_t;

    stage_t             stage;
    logic [1:0]         line;
    logic               point;
    logic               second;
    logic [9:0]         timer;
    logic [5:0]         window;
    logic               turned;
    logic               rising;
    logic signed [7:0]  balance;
    logic signed [11:0] sum;
    logic [4:0]         moved;
    logic signed [11:0] measured [3];
    logic [2:0]         calibrated;

    logic signed [7:0]  code_now;
    logic signed [11:0] relation_now;
    logic signed [7:0]  total;
    logic signed [7:0]  sixth;
    logic signed [7:0]  level_outer;
    logic signed [7:0]  level_inner;
    logic signed [11:0] sum_next;
    logic               window_end;
    logic               reversal;
    logic               at_end;
    logic               come_in;
    logic               go_back;
    logic signed [7:0]  inner_park;

    function automatic logic signed [7:0] saturate(input logic signed [9:0] value);
        if (value > 10'sd63)
            saturate = 8'sd63;
        else if (value < -10'sd63)
            saturate = -8'sd63;
        else
            saturate = 8'(value);
    endfunction

    // relation of each line, its offset register until calibrated
    assign relation_t2 = calibrated[0] ? measured[0] : 12'(off_t2) <<< 4;
    assign relation_t1 = calibrated[1] ? measured[1] : 12'(off_t1) <<< 4;
    assign relation_t0 = calibrated[2] ? measured[2] : 12'(off_t0) <<< 4;

    // Levels either side of each line: +3 and +1 for T2, +1 and -1 for T1, -3 and -1 for T0, with
    // +1 and -1 half a third from mid. E is not parked at the line's own level because inside an
    // open sub-eye no symbol falls between the two thresholds, so their decisions agree over the
    // whole opening; on a data level they part within a code. The outer level comes first.
    assign sixth = (third + 8'sd1) >>> 1;

    always_comb begin
        case (line)
            2'd0: begin
                code_now     = code_t2;
                relation_now = relation_t2;
                level_outer  = dlev;
                level_inner  = mid + sixth;
            end
            2'd1: begin
                code_now     = code_t1;
                relation_now = relation_t1;
                level_outer  = mid + sixth;
                level_inner  = mid - sixth;
            end
            default: begin
                code_now     = code_t0;
                relation_now = relation_t0;
                level_outer  = dlow;
                level_inner  = mid - sixth;
            end
        endcase
    end

    // rx_dlev counts the even symbols on which the line and E disagree, signed by E's decision
    always_comb begin
        total      = balance - 8'(disagree);
        window_end = stage == PROBE && code_now == probe_code && timer == 10'(WINDOW_WORDS - 1);
        sum_next   = sum + 12'(probe_code) - 12'(park_level);
        // the steps turn where the line first moves back, or where it already agrees with E
        reversal   = total == 0 || (window != '0 && rising != (total > 0));
        // E moves instead of the line while the line sits at the end of its range, and until E is
        // back where it started
        at_end     = probe_code == 8'sd63 || probe_code == -8'sd63;
        come_in    = at_end && (total > 0) == (probe_code > 0) && total != 0;
        go_back    = at_end && (total > 0) != (probe_code > 0) && total != 0 && moved != '0;
        // where E came in at the outer point, the inner one moves in by as much, so the two stay
        // either side of the line's level
        inner_park = probe_code > 0 ? level_inner + 8'(moved) : level_inner - 8'(moved);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage       <= IDLE;
            line        <= '0;
            point       <= 1'b0;
            second      <= 1'b0;
            timer       <= '0;
            window      <= '0;
            turned      <= 1'b0;
            rising      <= 1'b0;
            balance     <= '0;
            moved       <= '0;
            sum         <= '0;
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
            timer <= timer + 10'd1;
            case (stage)
                IDLE, FINISHED: if (start) begin
                    stage       <= LEVELS;
                    line        <= 2'd0;
                    second      <= again;
                    timer       <= '0;
                    range_error <= 1'b0;
                end

                // loops pull in and the levels settle, with E on its own schedule
                LEVELS: if (timer == 10'((second ? AGAIN_WORDS : LEVEL_WORDS) - 1))
                    stage <= ENTER;

                // E to the outer level, and the line's relation as the mean that places it there
                ENTER: begin
                    stage      <= START;
                    point      <= 1'b0;
                    moved      <= '0;
                    sum        <= relation_now >>> 1;
                    park_level <= level_outer;
                end

                // the line to its code at E's level, from the mean in sum
                START: begin
                    stage      <= PROBE;
                    timer      <= '0;
                    window     <= '0;
                    turned     <= 1'b0;
                    balance    <= '0;
                    probe_code <= saturate(10'((sum + 12'sd4) >>> 3) + 10'(park_level));
                    if (!point)
                        sum <= '0;
                end

                // one window a code: the line settles, then its decisions are counted against E's
                PROBE: begin
                    if (code_now != probe_code) begin
                        timer   <= '0;
                        balance <= '0;
                    end else if (timer >= 10'(SETTLE_WORDS)) begin
                        balance <= total;
                    end

                    if (window_end) begin
                        timer   <= '0;
                        balance <= '0;
                        window  <= window + 6'd1;
                        if (total != 0)
                            rising <= total > 0;
                        if (!turned && (reversal || window == 6'(TRACK_WINDOWS - 1))) begin
                            turned <= 1'b1;
                            window <= '0;
                        end
                        if (turned)
                            sum <= sum_next;

                        // The line reads high where E reads low, so it lies below E. A line whose
                        // own step cannot reach the outer level brings E in toward it instead, by
                        // at most half the way to the sub-eye's middle, so E stays on the level.
                        if (come_in && int'(moved) >= int'(sixth) >>> 1) begin
                            range_error <= 1'b1;
                        end else if (come_in || go_back) begin
                            moved      <= come_in ? moved + 5'd1 : moved - 5'd1;
                            park_level <= total > 0 ? park_level - 8'sd1 : park_level + 8'sd1;
                        end else if (total > 0) begin
                            probe_code <= probe_code + 8'sd1;
                        end else if (total < 0) begin
                            probe_code <= probe_code - 8'sd1;
                        end

                        if (turned && window == 6'd7 && !point) begin
                            // the inner point starts from the outer one's mean
                            stage      <= START;
                            point      <= 1'b1;
                            moved      <= '0;
                            park_level <= inner_park;
                        end else if (turned && window == 6'd7) begin
                            measured[line]   <= sum_next;
                            calibrated[line] <= 1'b1;
                            stage            <= RETURN;
                        end
                    end
                end

                // The line moves back to its place with E still parked. The loop is not let run
                // between lines, because a short relock after a hold moves the integral more than
                // the hold drifts on it.
                RETURN: if (timer == 10'(RETURN_WORDS - 1)) begin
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

    assign hold   = stage == ENTER || stage == START || stage == PROBE || stage == RETURN;
    assign narrow = stage != LEVELS || timer >= 10'((second ? AGAIN_WORDS : LEVEL_WORDS) / 2);
    assign probe  = stage == PROBE ? 3'(1) << line : 3'd0;
    assign done   = stage == FINISHED;

endmodule
