// Foreground offset trim, run with the CTLE inputs shorted (cal = 1). For each threshold line we
// first use the DAC as a ruler: its code is bisected to find each sampler's trip, the lowest code
// at which the sampler reads mostly zeros, and the median of the line's trips becomes its offset.
// Each sampler is then trimmed with its line at that offset. Of the two trims either side of the
// point where its decisions flip majority, the one that splits them more evenly is kept, and on a
// tie the one whose trip lies nearest the offset. A sampler that never flips keeps the end of the
// range that moves its trip toward the line. The E samplers are trimmed toward code 0 instead,
// or the nearest code both reach with trims of -6 and +6, so that their offset uses up their trims
// rather than E's codes, and off_E is read from their trimmed trips. start begins a trim from any
// stage, and clear abandons one, keeping the trims and offsets that it had.
module rx_offcal #(
    parameter int SETTLE_WORDS = 6,
    parameter int COUNT_WORDS  = 4,
    parameter int REACH_TRIM   = 6
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              start,
    input  logic [31:0]       msb,
    input  logic [31:0]       lsb,
    input  logic [15:0]       err,
    output logic              active,
    output logic              done,
    output logic              range_error,
    output logic signed [7:0] cal_t2,
    output logic signed [7:0] cal_t1,
    output logic signed [7:0] cal_t0,
    output logic signed [7:0] cal_e,
    output logic signed [7:0] off_t2,
    output logic signed [7:0] off_t1,
    output logic signed [7:0] off_t0,
    output logic signed [7:0] off_e,
    output logic [55:0]       trim
);

    localparam int DECISIONS = 8 * COUNT_WORDS;
    localparam int LAST_WORD = SETTLE_WORDS + COUNT_WORDS - 1;

    typedef enum logic [2:0] {IDLE, TRIP, SWEEP, TIE_FIRST, TIE_LAST, TRIMMED, FINISHED} stage_t;

    stage_t             stage;
    logic [1:0]         line;
    logic [1:0]         sampler;
    logic               side;
    logic [2:0]         position;
    logic [6:0]         ruler;
    logic signed [4:0]  trial;
    logic               majority_before;
    logic [6:0]         score_before;
    logic               pair_found;
    logic signed [4:0]  low_trial;
    logic signed [4:0]  high_trial;
    logic [6:0]         low_score;
    logic [6:0]         high_score;
    logic signed [7:0]  trip_first;
    logic [3:0]         timer;
    logic [6:0]         ones;
    logic signed [7:0]  trips [4];
    logic signed [7:0]  offsets [4];
    logic [3:0]         trims [14];

    logic [6:0]         candidate;
    logic signed [7:0]  probe_code;
    logic signed [4:0]  probe_trim;
    logic [3:0]         index;
    logic [7:0]         decisions;
    logic [31:0]        phase_msb;
    logic [31:0]        phase_lsb;
    logic [15:0]        phase_err;
    logic [3:0]         word_ones;
    logic [6:0]         total_ones;
    logic               measured;
    logic               last_sampler;
    logic               last_trip;
    logic [1:0]         slot;
    logic [6:0]         score;
    logic signed [7:0]  ruler_trip;
    logic signed [7:0]  median;
    logic signed [7:0]  target;
    logic               majority;
    logic               better;
    logic               found_final;
    logic signed [4:0]  low_final;
    logic signed [4:0]  high_final;
    logic [6:0]         low_score_final;
    logic [6:0]         high_score_final;
    logic               tie;
    logic               chosen;
    logic signed [4:0]  choice;

    function automatic logic [3:0] sign_magnitude(input logic signed [4:0] value);
        sign_magnitude = value < 0 ? {1'b1, 3'(-value)} : {1'b0, 3'(value)};
    endfunction

    function automatic logic signed [7:0] smaller(input logic signed [7:0] a, input logic signed [7:0] b);
        smaller = a < b ? a : b;
    endfunction

    function automatic logic signed [7:0] larger(input logic signed [7:0] a, input logic signed [7:0] b);
        larger = a > b ? a : b;
    endfunction

    function automatic logic [9:0] distance(input logic signed [7:0] trip, input logic signed [7:0] offset);
        logic signed [9:0] twice;
        twice = 10'(trip) * 10'sd2 - 10'sd1 - 10'(offset) * 10'sd2;
        distance = twice < 0 ? 10'(-twice) : 10'(twice);
    endfunction

    // probe of the current step
    always_comb begin
        candidate  = ruler | (7'd1 << position);
        probe_code = stage == SWEEP ? offsets[line] : 8'(candidate) - 8'sd64;
        case (stage)
            TRIP:      probe_trim = line != 2'd3 ? 5'sd0 : side ? 5'(REACH_TRIM) : -5'(REACH_TRIM);
            SWEEP:     probe_trim = trial;
            TIE_FIRST: probe_trim = low_trial;
            TIE_LAST:  probe_trim = high_trial;
            default:   probe_trim = '0;
        endcase
        index        = 4'(line) * 4'd4 + 4'(sampler);
        last_sampler = line == 2'd3 ? sampler == 2'd1 : sampler == 2'd3;
        last_trip    = last_sampler && (line != 2'd3 || side);
        // E's reach trips are kept as sampler 0 at -6 and +6, then sampler 1
        slot         = line == 2'd3 && stage == TRIP ? 2'd2 * sampler + 2'(side) : sampler;
    end

    // decisions of the sampler under test
    // T2's and T0's samplers are seen through the Gray lsb, so the other outer line is parked at
    // full scale while they are measured.
    assign phase_msb = msb >> sampler;
    assign phase_lsb = lsb >> sampler;
    assign phase_err = err >> sampler[0];

    always_comb begin
        for (int m = 0; m < 8; m++) begin
            case (line)
                2'd0:    decisions[m] = !phase_lsb[4 * m];
                2'd1:    decisions[m] = phase_msb[4 * m];
                2'd2:    decisions[m] = phase_lsb[4 * m];
                default: decisions[m] = phase_err[2 * m];
            endcase
        end
        word_ones = '0;
        for (int m = 0; m < 8; m++)
            word_ones = word_ones + 4'(decisions[m]);
        total_ones = ones + 7'(word_ones);
        measured   = 32'(timer) == LAST_WORD;
        score      = total_ones * 7'd2 > 7'(DECISIONS) ? total_ones * 7'd2 - 7'(DECISIONS)
                                                       : 7'(DECISIONS) - total_ones * 7'd2;
        ruler_trip = total_ones * 7'd2 > 7'(DECISIONS) ? 8'(candidate) - 8'sd63 : 8'(ruler) - 8'sd63;
    end

    // trim choice
    // Away from its trip a sampler reads all ones or all zeros at every trim, and those trims
    // score alike, so only the pair either side of the flip is compared.
    always_comb begin
        majority = total_ones * 7'd2 >= 7'(DECISIONS);
        better   = trial != -5'sd7 && majority != majority_before
                && (!pair_found || (score_before < score ? score_before : score)
                                   < (low_score < high_score ? low_score : high_score));
        found_final      = pair_found || better;
        low_final        = better ? trial - 5'sd1 : low_trial;
        high_final       = better ? trial : high_trial;
        low_score_final  = better ? score_before : low_score;
        high_score_final = better ? score : high_score;

        chosen = 1'b0;
        tie    = 1'b0;
        choice = low_final;
        if (measured && stage == SWEEP && trial == 5'sd7) begin
            if (!found_final) begin
                // Without a flip the trip lies beyond the range on one side of the line, so we
                // keep the end that moves it toward the line: -7 raises the trip, which is where
                // every trim read ones.
                chosen = 1'b1;
                choice = majority ? -5'sd7 : 5'sd7;
            end else if (low_score_final != high_score_final) begin
                chosen = 1'b1;
                choice = low_score_final < high_score_final ? low_final : high_final;
            end else begin
                tie = 1'b1;
            end
        end else if (measured && stage == TIE_LAST && position == 0) begin
            chosen = 1'b1;
            choice = distance(ruler_trip, offsets[line]) < distance(trip_first, offsets[line])
                   ? high_trial : low_trial;
        end
    end

    // median of the line's trips, rounded half up, and E's codes
    // All are stored on the edge that stores the last trip, so that trip is taken from the ruler
    // here rather than from its register. off_E is the mean of E's trimmed trips' midpoints, half
    // a code below each trip, because the sweep has placed each one's midpoint at the target.
    always_comb begin
        logic signed [7:0] current [4];
        logic signed [7:0] second;
        logic signed [7:0] third;
        logic signed [7:0] floor;
        logic signed [7:0] ceiling;
        for (int i = 0; i < 4; i++)
            current[i] = 2'(i) == slot ? ruler_trip : trips[i];
        second = larger(smaller(current[0], current[1]), smaller(current[2], current[3]));
        third  = smaller(larger(current[0], current[1]), larger(current[2], current[3]));
        if (line == 2'd3)
            median = 8'((9'(current[0]) + 9'(current[1])) >>> 1);
        else
            median = 8'((9'(second) + 9'(third) + 9'sd1) >>> 1);

        // codes that both E samplers reach, nearest to 0, or the middle of the gap between them
        floor   = larger(smaller(current[0], current[1]), smaller(current[2], current[3]));
        ceiling = smaller(larger(current[0], current[1]), larger(current[2], current[3]));
        if (floor > ceiling)
            target = 8'((9'(floor) + 9'(ceiling) + 9'sd1) >>> 1);
        else
            target = larger(floor, smaller(8'sd0, ceiling));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage       <= IDLE;
            line        <= '0;
            sampler     <= '0;
            side        <= 1'b0;
            position    <= 3'd6;
            ruler       <= '0;
            trial       <= -5'sd7;
            majority_before <= 1'b0;
            score_before    <= '0;
            pair_found      <= 1'b0;
            low_trial       <= '0;
            high_trial      <= '0;
            low_score       <= '0;
            high_score      <= '0;
            trip_first  <= '0;
            timer       <= '0;
            ones        <= '0;
            range_error <= 1'b0;
            for (int i = 0; i < 4; i++) begin
                trips[i]   <= '0;
                offsets[i] <= '0;
            end
            for (int i = 0; i < 14; i++)
                trims[i] <= '0;
        end else if (start || clear) begin
            stage       <= IDLE;
            line        <= '0;
            sampler     <= '0;
            side        <= 1'b0;
            position    <= 3'd6;
            ruler       <= '0;
            timer       <= '0;
            ones        <= '0;
            range_error <= 1'b0;
            if (start) begin
                stage <= TRIP;
                for (int i = 0; i < 14; i++)
                    trims[i] <= '0;
            end
        end else if (active && !measured) begin
            timer <= timer + 4'd1;
            if (32'(timer) >= SETTLE_WORDS)
                ones <= total_ones;
        end else if (active) begin
            timer <= '0;
            ones  <= '0;

            // ruler bisection, for the line offset and for the tie-break
            if (stage != SWEEP && position != 0) begin
                position <= position - 3'd1;
                if (total_ones * 7'd2 > 7'(DECISIONS))
                    ruler <= candidate;
            end else if (stage != SWEEP) begin
                position <= 3'd6;
                ruler    <= '0;
            end

            // trim sweep
            if (stage == SWEEP) begin
                majority_before <= majority;
                score_before    <= score;
                trial           <= trial + 5'sd1;
                if (trial == -5'sd7)
                    pair_found <= 1'b0;
                if (better) begin
                    pair_found <= 1'b1;
                    low_trial  <= low_final;
                    high_trial <= high_final;
                    low_score  <= low_score_final;
                    high_score <= high_score_final;
                end
            end

            case (stage)
                TRIP: if (position == 0) begin
                    trips[slot] <= ruler_trip;
                    if (ruler_trip == -8'sd63 || ruler_trip == 8'sd64)
                        range_error <= 1'b1;
                    if (last_trip) begin
                        offsets[line] <= line == 2'd3 ? target : median;
                        sampler    <= '0;
                        side       <= 1'b0;
                        stage      <= SWEEP;
                        trial      <= -5'sd7;
                    end else if (line == 2'd3 && !side) begin
                        side <= 1'b1;
                    end else begin
                        side    <= 1'b0;
                        sampler <= sampler + 2'd1;
                    end
                end
                SWEEP:     if (tie) stage <= TIE_FIRST;
                TIE_FIRST: if (position == 0) begin
                    trip_first <= ruler_trip;
                    stage      <= TIE_LAST;
                end
                TRIMMED: if (position == 0) begin
                    trips[slot] <= ruler_trip;
                    if (last_sampler) begin
                        offsets[line] <= median;
                        stage         <= FINISHED;
                    end else begin
                        sampler <= sampler + 2'd1;
                    end
                end
                default: ;
            endcase

            // next sampler once its trim is chosen
            if (chosen) begin
                trims[index] <= sign_magnitude(choice);
                if (choice == 5'sd7 || choice == -5'sd7)
                    range_error <= 1'b1;
                if (!last_sampler) begin
                    sampler    <= sampler + 2'd1;
                    stage      <= SWEEP;
                    trial      <= -5'sd7;
                end else if (line == 2'd3) begin
                    sampler <= '0;
                    stage   <= TRIMMED;
                end else begin
                    line    <= line + 2'd1;
                    sampler <= '0;
                    stage   <= TRIP;
                end
            end
        end
    end

    // codes and trims out, registered
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_t2 <= 8'sd63;
            cal_t1 <= '0;
            cal_t0 <= -8'sd63;
            cal_e  <= '0;
            trim   <= '0;
        end else begin
            cal_t2 <= line == 2'd0 ? probe_code : 8'sd63;
            cal_t1 <= line == 2'd1 ? probe_code : 8'sd0;
            cal_t0 <= line == 2'd2 ? probe_code : -8'sd63;
            cal_e  <= line == 2'd3 ? probe_code : 8'sd0;
            for (int i = 0; i < 14; i++)
                trim[4 * i +: 4] <= (active && 4'(i) == index && stage != TRIMMED) ? sign_magnitude(probe_trim)
                                                                                  : trims[i];
        end
    end

    assign active = stage != IDLE && stage != FINISHED;
    assign done   = stage == FINISHED;
    assign off_t2 = offsets[0];
    assign off_t1 = offsets[1];
    assign off_t0 = offsets[2];
    assign off_e  = offsets[3];

endmodule
