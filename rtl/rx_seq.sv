// Training sequence: offset trim with cal = 1, boost choice with the loops running, then lock and
// ready. Every step has its own time-out in words. A time-out, a trim that ends at the end of its
// range, or a top level below the set minimum at every boost raises beyond_reach and stops the
// sequence there. Lock is two windows in a row in which the votes balance.
module rx_seq #(
    parameter int TRIM_TIMEOUT  = 16384,
    parameter int BOOST_TIMEOUT = 32768,
    parameter int LOCK_TIMEOUT  = 8192,
    parameter int LOCK_WINDOW   = 256
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              trim_done,
    input  logic              trim_range_error,
    input  logic              boost_done,
    input  logic              boost_top_low,
    input  logic signed [1:0] vote,
    output logic              cal,
    output logic              trim_start,
    output logic              boost_start,
    output logic              adapt,
    output logic              locked,
    output logic              ready,
    output logic              beyond_reach,
    output logic [2:0]        state
);

    typedef enum logic [2:0] {IDLE, TRIM, BOOST, LOCK, READY, STOPPED} step_t;

    step_t              step;
    logic [15:0]        timer;
    logic [15:0]        window;
    logic signed [11:0] balance;
    logic [11:0]        votes;
    logic               balanced;
    logic               settled;
    logic               timed_out;

    always_comb begin
        balanced = votes >= 12'(LOCK_WINDOW / 8)
                && 4 * (balance < 0 ? -32'(balance) : 32'(balance)) <= 32'(votes);
        case (step)
            TRIM:    timed_out = 32'(timer) >= TRIM_TIMEOUT - 1;
            BOOST:   timed_out = 32'(timer) >= BOOST_TIMEOUT - 1;
            LOCK:    timed_out = 32'(timer) >= LOCK_TIMEOUT - 1;
            default: timed_out = 1'b0;
        endcase
    end

    // lock detector
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window  <= '0;
            balance <= '0;
            votes   <= '0;
            locked  <= 1'b0;
            settled <= 1'b0;
        end else if (!adapt || step == BOOST) begin
            window  <= '0;
            balance <= '0;
            votes   <= '0;
            locked  <= 1'b0;
            settled <= 1'b0;
        end else if (32'(window) == LOCK_WINDOW - 1) begin
            window  <= '0;
            balance <= '0;
            votes   <= '0;
            settled <= balanced;
            locked  <= balanced && settled;
        end else begin
            window  <= window + 16'd1;
            balance <= balance + 12'(vote);
            if (vote != 0)
                votes <= votes + 12'd1;
        end
    end

    // steps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            timer        <= '0;
            cal          <= 1'b0;
            trim_start   <= 1'b0;
            boost_start  <= 1'b0;
            adapt        <= 1'b0;
            ready        <= 1'b0;
            beyond_reach <= 1'b0;
        end else begin
            timer       <= timer + 16'd1;
            trim_start  <= 1'b0;
            boost_start <= 1'b0;
            if (timed_out) begin
                beyond_reach <= 1'b1;
                step         <= STOPPED;
                cal          <= 1'b0;
            end else begin
                case (step)
                    IDLE: if (run) begin
                        step       <= TRIM;
                        cal        <= 1'b1;
                        trim_start <= 1'b1;
                        timer      <= '0;
                    end
                    TRIM: if (trim_done && !trim_start) begin
                        cal   <= 1'b0;
                        timer <= '0;
                        if (trim_range_error) begin
                            beyond_reach <= 1'b1;
                            step         <= STOPPED;
                        end else begin
                            adapt       <= 1'b1;
                            boost_start <= 1'b1;
                            step        <= BOOST;
                        end
                    end
                    BOOST: if (boost_done && !boost_start) begin
                        timer <= '0;
                        if (boost_top_low) begin
                            beyond_reach <= 1'b1;
                            step         <= STOPPED;
                        end else begin
                            step <= LOCK;
                        end
                    end
                    LOCK: if (locked) begin
                        ready <= 1'b1;
                        step  <= READY;
                    end
                    READY: if (!run) begin
                        ready <= 1'b0;
                        adapt <= 1'b0;
                        step  <= IDLE;
                    end
                    default: if (!run) begin
                        adapt <= 1'b0;
                        step  <= IDLE;
                    end
                endcase
            end
        end
    end

    assign state = step;

endmodule
