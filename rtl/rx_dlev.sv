// Sign-sign LMS of the top level (dLev) and the bottom level (dLow) on the error line, and the
// threshold codes that follow from them. E dwells at dLev and at dLow in turn and jumps between
// them in one step; the word of the jump is tagged blank, so it casts no vote and no update. Each
// threshold line goes to its level (mid, mid + third or mid - third) through its own relation to
// E's codes, one code a word; a line under calibration goes to its probe code instead. The codes
// leave from registers, so every line changes on one edge of clk500. Neither level moves past the
// code where E reaches full scale. A level stopped there raises its flag (top_high, bottom_low), its
// dwell casts no vote, and from the lock step on E parks at the other level.
module rx_dlev #(
    parameter int DWELL_WORDS   = 64,
    parameter int INITIAL_LEVEL = 32,
    parameter int HYSTERESIS    = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [31:0]       msb,
    input  logic [31:0]       lsb,
    input  logic [15:0]       err,
    input  logic              adapt,
    input  logic              cal,
    input  logic signed [7:0] cal_t2,
    input  logic signed [7:0] cal_t1,
    input  logic signed [7:0] cal_t0,
    input  logic signed [7:0] cal_e,
    input  logic signed [11:0] relation_t2,
    input  logic signed [11:0] relation_t1,
    input  logic signed [11:0] relation_t0,
    input  logic signed [7:0] off_e,
    input  logic [2:0]        probe,
    input  logic signed [7:0] probe_code,
    input  logic              scan,
    input  logic signed [7:0] scan_level,
    input  logic              cg_trim_enable,
    input  logic              boost_kept,
    output logic signed [7:0] code_t2,
    output logic signed [7:0] code_t1,
    output logic signed [7:0] code_t0,
    output logic signed [7:0] code_e,
    output logic signed [7:0] dlev,
    output logic signed [7:0] dlow,
    output logic signed [7:0] mid,
    output logic signed [7:0] third,
    output logic              word_low,
    output logic              word_scan,
    output logic              word_blank,
    output logic signed [6:0] balance,
    output logic [6:0]        dac_t2,
    output logic [6:0]        dac_t1,
    output logic [6:0]        dac_t0,
    output logic [6:0]        dac_e,
    output logic [6:0]        dac_cg,
    output logic signed [7:0] cg_trim,
    output logic              top_high,
    output logic              bottom_low
);

    localparam int FRACTION = 4;
    localparam logic signed [11:0] LEVEL_LIMIT = 12'sd1008;

    logic signed [11:0] dlev_fine;
    logic signed [11:0] dlow_fine;
    logic               at_low;
    logic [7:0]         dwell;
    logic               tag_low;
    logic               tag_scan;
    logic               tag_low_word;
    logic               tag_scan_word;
    logic               previous_low;
    logic               previous_scan;
    logic               learn;
    logic               seen;
    logic [3:0]         starved;
    logic               turn;
    logic signed [7:0]  target_t2;
    logic signed [7:0]  target_t1;
    logic signed [7:0]  target_t0;
    logic signed [7:0]  target_e;
    logic [12:0]        spread;
    logic signed [11:0] third_fine;
    logic signed [12:0] level_t1;
    logic [1:0]         placing;
    logic signed [11:0] relation_placed;
    logic signed [11:0] third_placed;
    logic signed [7:0]  target_placed;
    logic signed [7:0]  next_t2;
    logic signed [7:0]  next_t1;
    logic signed [7:0]  next_t0;
    logic signed [7:0]  next_e;
    logic signed [7:0]  next_cg;
    logic signed [9:0]  top_code;
    logic signed [9:0]  bottom_code;
    logic               top_held;
    logic               bottom_held;
    logic               top_full;
    logic               bottom_full;
    logic               parked;
    logic               probe_t2;
    logic               probe_t1;
    logic               probe_t0;

    function automatic logic signed [7:0] saturate(input logic signed [9:0] value);
        if (value > 10'sd63)
            saturate = 8'sd63;
        else if (value < -10'sd63)
            saturate = -8'sd63;
        else
            saturate = 8'(value);
    endfunction

    // DAC port: d6 sign, d5..d0 magnitude
    function automatic logic [6:0] sign_magnitude(input logic signed [7:0] code);
        sign_magnitude = code < 0 ? {1'b1, 6'(-code)} : {1'b0, 6'(code)};
    endfunction

    // rx_lvl raises its threshold with d6 set, so a line code carries its sign the other way
    function automatic logic [6:0] line_code(input logic signed [7:0] code);
        line_code = code > 0 ? {1'b1, 6'(code)} : {1'b0, 6'(-code)};
    endfunction

    // a line's code at a level of E, both in 1/16 code, rounded half up
    function automatic logic signed [7:0] place(input logic signed [11:0] relation,
                                                input logic signed [12:0] level);
        logic signed [13:0] fine;
        fine  = 14'(relation) + 14'(level) + 14'sd8;
        place = saturate(10'(fine >>> 4));
    endfunction

    function automatic logic signed [7:0] toward(input logic signed [7:0] code,
                                                 input logic signed [7:0] target);
        if (target > code)
            toward = code + 8'sd1;
        else if (target < code)
            toward = code - 8'sd1;
        else
            toward = code;
    endfunction

    assign probe_t2 = probe[0];
    assign probe_t1 = probe[1];
    assign probe_t0 = probe[2];

    // integer levels, rounded half up
    assign dlev = 8'((dlev_fine + 12'sd8) >>> FRACTION);
    assign dlow = 8'((dlow_fine + 12'sd8) >>> FRACTION);

    // mid and third, rounded half up; the division works on a positive number
    // mid is rounded once from the levels' fractional bits, because rounding dLev and dLow
    // first could leave it a whole code from the common offset.
    assign mid        = 8'((13'(dlev_fine) + 13'(dlow_fine) + 13'sd16) >>> (FRACTION + 1));
    assign spread     = 13'(14'(dlev_fine) - 14'(dlow_fine) + 14'sd3073);
    assign third_fine = 12'(spread / 13'd3) - 12'sd1024;
    assign third      = 8'((third_fine + 12'sd8) >>> FRACTION);

    // Each line's level keeps the levels' fractional bits and is rounded once, with its relation,
    // because rounding mid and third first could leave T2 or T0 a code off. One line's target is
    // worked out a word, in turn, so that the three share one adder; a target is then at most
    // three words old, which is harmless while a line moves one code a word toward it.
    assign level_t1 = 13'((13'(dlev_fine) + 13'(dlow_fine) + 13'sd1) >>> 1);

    always_comb begin
        case (placing)
            2'd0: begin
                relation_placed = relation_t2;
                third_placed    = third_fine;
            end
            2'd1: begin
                relation_placed = relation_t1;
                third_placed    = '0;
            end
            default: begin
                relation_placed = relation_t0;
                third_placed    = -third_fine;
            end
        endcase
        target_placed = place(relation_placed, level_t1 + 13'(third_placed));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            placing   <= '0;
            target_t2 <= '0;
            target_t1 <= '0;
            target_t0 <= '0;
        end else begin
            placing <= placing == 2'd2 ? 2'd0 : placing + 2'd1;
            case (placing)
                2'd0:    target_t2 <= target_placed;
                2'd1:    target_t1 <= target_placed;
                default: target_t0 <= target_placed;
            endcase
        end
    end

    assign target_e  = scan   ? saturate(10'(off_e) + 10'(scan_level))
                     : at_low ? saturate(10'(off_e) + 10'(dlow))
                     :          saturate(10'(off_e) + 10'(dlev));

    // E at full scale cannot follow a level any further out. A level beyond its reach would
    // otherwise see every outer symbol past E and walk to its limit, which places the lines on
    // that side too far out.
    assign top_code    = 10'(off_e) + 10'(dlev);
    assign bottom_code = 10'(off_e) + 10'(dlow);
    assign top_full    = top_code >= 10'sd63;
    assign bottom_full = bottom_code <= -10'sd63;

    // A flag is raised at full scale and cleared HYSTERESIS codes inside it, so that a level
    // dithering there does not turn the votes on and off. A flag raised inside full scale would
    // silence parts whose levels are both within reach.
    assign top_high   = top_full || (top_held && top_code >= 10'sd63 - 10'(HYSTERESIS));
    assign bottom_low = bottom_full || (bottom_held && bottom_code <= 10'(HYSTERESIS) - 10'sd63);

    // From the lock step on, a flagged level keeps E at the other one, so that every word votes
    // and the loop is never left open for a dwell at the flagged level, which holds meanwhile.
    assign parked = (top_high || bottom_low) && boost_kept;

    // word tags
    // The E code changes on the edge that moves tag_low and tag_scan. The word taken on the next
    // clk500 edge holds samples from both sides of the change, so it is blank, and the words after
    // it are wholly at the new threshold.
    assign word_low   = previous_low;
    assign word_scan  = previous_scan;
    assign word_blank = (word_low != tag_low_word) || (word_scan != tag_scan_word);

    always_comb begin
        balance = '0;
        seen    = 1'b0;
        for (int i = 0; i < 16; i++) begin
            logic outer;
            // A line under calibration counts the even symbols on which it and E disagree, each
            // with E's decision as its sign, so it shares this count with the levels.
            if (probe != '0)
                outer = err[i] != ((probe_t2 && msb[2 * i] && !lsb[2 * i]) || (probe_t1 && msb[2 * i])
                                   || (probe_t0 && (msb[2 * i] || lsb[2 * i])));
            else
                outer = word_low ? (!msb[2 * i] && !lsb[2 * i]) : (msb[2 * i] && !lsb[2 * i]);
            if (outer) begin
                balance = err[i] ? balance + 7'sd1 : balance - 7'sd1;
                seen    = 1'b1;
            end
        end
        learn = adapt && !cal && !scan && !word_scan && !word_blank;
        turn  = adapt && !cal && !scan && !parked && (32'(dwell) == DWELL_WORDS - 1);

        // rx_cg's trim steps once a round trip against the common offset
        // With E at full scale a stopped level lies inside its data level and pulls mid toward the
        // other side, so the trim then only moves the signal the way that brings it back in reach.
        next_cg = cg_trim;
        if (turn && at_low && cg_trim_enable) begin
            if (mid > 0 && cg_trim > -8'sd63 && !bottom_full)
                next_cg = cg_trim - 8'sd1;
            else if (mid < 0 && cg_trim < 8'sd63 && !top_full)
                next_cg = cg_trim + 8'sd1;
        end
    end

    // schedule of E
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            at_low        <= 1'b0;
            dwell         <= '0;
            tag_low       <= 1'b0;
            tag_scan      <= 1'b0;
            tag_low_word  <= 1'b0;
            tag_scan_word <= 1'b0;
            previous_low  <= 1'b0;
            previous_scan <= 1'b0;
            cg_trim       <= '0;
            dac_cg        <= '0;
            top_held      <= 1'b0;
            bottom_held   <= 1'b0;
        end else begin
            top_held      <= top_high;
            bottom_held   <= bottom_low;
            if (!adapt || cal) begin
                at_low <= 1'b0;
                dwell  <= '0;
            end else if (scan) begin
                // with the top level stopped, E relocks at dLow after a window, where it votes
                at_low <= top_high;
                dwell  <= '0;
            end else if (parked) begin
                at_low <= top_high;
                dwell  <= '0;
            end else if (turn) begin
                at_low <= !at_low;
                dwell  <= '0;
            end else begin
                dwell <= dwell + 8'd1;
            end

            cg_trim <= next_cg;
            dac_cg  <= sign_magnitude(next_cg);

            tag_low       <= at_low && !cal;
            tag_scan      <= scan && !cal;
            tag_low_word  <= tag_low;
            tag_scan_word <= tag_scan;
            previous_low  <= tag_low_word;
            previous_scan <= tag_scan_word;
        end
    end

    // levels
    // The outer symbols are found with thresholds placed from dLev and dLow themselves, so a level
    // that starts beyond the signal would see no outer symbol and never move. After 16 words at
    // one level without an outer symbol, that level steps one code toward the middle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dlev_fine <= 12'(INITIAL_LEVEL) <<< FRACTION;
            dlow_fine <= -(12'(INITIAL_LEVEL) <<< FRACTION);
            starved   <= '0;
        end else if (learn && !seen) begin
            starved <= starved + 4'd1;
            if (starved == 4'd15) begin
                if (!word_low && dlev_fine > 12'sd16)
                    dlev_fine <= dlev_fine - 12'sd16;
                else if (word_low && dlow_fine < -12'sd16)
                    dlow_fine <= dlow_fine + 12'sd16;
            end
        end else if (learn) begin
            starved <= '0;
            // Outward a level stops where E reaches full scale, whatever off_E, so a level may pass
            // 63 in its own units. Inward the limit keeps dLev - dLow within the spread's range.
            if (!word_low) begin
                if (balance > 0 && !top_full)
                    dlev_fine <= dlev_fine + 12'sd1;
                else if (balance < 0 && dlev_fine > -LEVEL_LIMIT)
                    dlev_fine <= dlev_fine - 12'sd1;
            end else begin
                if (balance > 0 && dlow_fine < LEVEL_LIMIT)
                    dlow_fine <= dlow_fine + 12'sd1;
                else if (balance < 0 && !bottom_full)
                    dlow_fine <= dlow_fine - 12'sd1;
            end
        end else if (word_blank) begin
            starved <= '0;
        end
    end

    // codes, one register each at the DAC
    always_comb begin
        if (cal) begin
            next_t2 = cal_t2;
            next_t1 = cal_t1;
            next_t0 = cal_t0;
            next_e  = cal_e;
        end else begin
            next_t2 = adapt ? toward(code_t2, probe_t2 ? probe_code : target_t2) : code_t2;
            next_t1 = adapt ? toward(code_t1, probe_t1 ? probe_code : target_t1) : code_t1;
            next_t0 = adapt ? toward(code_t0, probe_t0 ? probe_code : target_t0) : code_t0;
            next_e  = target_e;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_t2 <= '0;
            code_t1 <= '0;
            code_t0 <= '0;
            code_e  <= '0;
            dac_t2  <= '0;
            dac_t1  <= '0;
            dac_t0  <= '0;
            dac_e   <= '0;
        end else begin
            code_t2 <= next_t2;
            code_t1 <= next_t1;
            code_t0 <= next_t0;
            code_e  <= next_e;
            dac_t2  <= line_code(next_t2);
            dac_t1  <= line_code(next_t1);
            dac_t0  <= line_code(next_t0);
            dac_e   <= line_code(next_e);
        end
    end

endmodule
