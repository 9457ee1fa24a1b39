// Byte logic, training sequencer and evaluation engine

module almeye_train (
    input  logic              clk,
    input  logic              rst_n,

    // settings
    input  logic              start,
    input  logic              auto_start,
    input  logic              cal_on,
    input  logic              prbs15,
    input  logic [7:0]        settle,
    input  logic [7:0]        count_words,
    input  logic [7:0]        vote_words,
    input  logic [9:0]        cal_settle,
    input  logic [3:0]        track_max,
    input  logic [7:0]        coarse_max,
    input  logic [7:0]        trim_max,
    input  logic [4:0]        trim_per_pi,
    input  logic [3:0]        centre_max,
    input  logic [15:0]       pattern_timeout,
    input  logic [15:0]       step_timeout,
    input  logic [15:0]       check_words,
    input  logic [3:0]        check_retries,

    // eye scan
    input  logic              scan_start,
    input  logic [2:0]        scan_dq,
    input  logic [1:0]        scan_slice,
    input  logic signed [4:0] scan_pi,
    input  logic [4:0]        scan_dac,

    // DRAM handshake
    output logic [2:0]        pattern_sel,
    output logic              pattern_req,
    input  logic              ack,

    // receive paths
    input  logic [383:0]      counts,
    input  logic [7:0]        marker_seen,
    input  logic [47:0]       common_now,

    // codes and controls
    output logic [47:0]       common,
    output logic [191:0]      dac_code,
    output logic [191:0]      trim_code,
    output logic [15:0]       word_phase,
    output logic [23:0]       bit_slip,
    output logic [15:0]       word_delay,
    output logic [23:0]       marker_word,
    output logic              count_errors,
    output logic              count_clear,
    output logic              count_enable,
    output logic [7:0]        scan_here,
    output logic [4:0]        scan_index,
    output logic signed [4:0] scan_offset,

    // state
    output logic              rx_reset,
    output logic [1:0]        line_mode,
    output logic              busy,
    output logic              trained,
    output logic              train_done,
    output logic              train_flag,
    output logic [3:0]        flag_step,
    output logic [3:0]        flag_dq,
    output logic [2:0]        flag_slice,
    output logic [3:0]        step_now,
    output logic [15:0]       train_time,
    output logic              scan_active,
    output logic [16:0]       scan_result
);

    localparam logic [2:0] HIZ = 3'd0, CLK1010 = 3'd1, CLK0101 = 3'd2, PRBS7 = 3'd3, PRBS15 = 3'd4, MARKER = 3'd5;
    localparam logic [3:0] FLAG_OFFSET = 4'd1, FLAG_COARSE = 4'd2, FLAG_SKEW = 4'd3, FLAG_CENTRE = 4'd4,
                           FLAG_ALIGN = 4'd5, FLAG_CHECK = 4'd6, FLAG_PATTERN = 4'd7;
    localparam logic [1:0] LINE_OFF = 2'd0, LINE_CAL = 2'd1, LINE_READ = 2'd2;
    localparam logic [3:0] RISING = 4'b0101;  // slices that see a rising crossing of CLK1010

    // sub-steps of training
    localparam logic [3:0] ST_OFFSET = 4'd1, ST_COARSE_A = 4'd2, ST_COARSE_B = 4'd3, ST_TRIM_A = 4'd4,
                           ST_RECENTRE = 4'd5, ST_TRIM_B = 4'd6, ST_FINAL = 4'd7, ST_CENTRE = 4'd8,
                           ST_ALIGN = 4'd9, ST_CHECK = 4'd10, ST_END = 4'd11, ST_SCAN = 4'd12,
                           ST_SCAN_END = 4'd13;

    // sequencer states
    localparam logic [4:0] T_IDLE = 5'd0, T_DROP = 5'd1, T_RAISE = 5'd2, T_PREPARE = 5'd3, T_STAGE = 5'd4,
                           T_CODES = 5'd5, T_SETTLE = 5'd6, T_COUNT = 5'd7, T_EVAL = 5'd8, T_NEXT = 5'd9,
                           T_ALIGN_WAIT = 5'd10, T_ALIGN_LOOK = 5'd11, T_ALIGN_END = 5'd12, T_LATEST = 5'd13,
                           T_DONE = 5'd14, T_FLAG = 5'd15, T_SCAN_BACK = 5'd16;

    // signed DAC code and raw port value
    function automatic logic [5:0] dac_raw(input logic signed [6:0] k);
        dac_raw = (k < 0) ? {1'b1, 5'(-k)} : {1'b0, k[4:0]};
    endfunction

    function automatic logic signed [6:0] dac_value(input logic [5:0] raw);
        dac_value = raw[5] ? -$signed({2'b00, raw[4:0]}) : $signed({2'b00, raw[4:0]});
    endfunction

    function automatic logic signed [6:0] dac_clip(input logic signed [7:0] k);
        dac_clip = (k > 31) ? 7'sd31 : (k < -31) ? -7'sd31 : k[6:0];
    endfunction

    function automatic logic signed [6:0] vote_add(input logic signed [6:0] sum, input logic signed [13:0] vote);
        logic signed [14:0] total;
        total = 15'(sum) + 15'(vote);
        vote_add = (total > 63) ? 7'sd63 : (total < -63) ? -7'sd63 : total[6:0];
    endfunction

    function automatic logic [6:0] magnitude(input logic signed [14:0] value);
        logic [14:0] absolute;
        absolute = value[14] ? 15'(-value) : 15'(value);
        magnitude = (absolute > 15'd127) ? 7'd127 : absolute[6:0];
    endfunction

    function automatic logic [2:0] pattern_of(input logic [3:0] s);
        case (s)
            ST_COARSE_A, ST_TRIM_A, ST_RECENTRE, ST_TRIM_B, ST_FINAL: pattern_of = CLK1010;
            ST_COARSE_B:                                             pattern_of = CLK0101;
            ST_CENTRE, ST_CHECK:                                     pattern_of = PRBS7;
            ST_SCAN:                                                 pattern_of = prbs15 ? PRBS15 : PRBS7;
            ST_ALIGN:                                                pattern_of = MARKER;
            default:                                                 pattern_of = HIZ;
        endcase
    endfunction

    function automatic logic [3:0] step_of(input logic [3:0] s);
        case (s)
            ST_OFFSET:                                     step_of = FLAG_OFFSET;
            ST_COARSE_A, ST_COARSE_B:                      step_of = FLAG_COARSE;
            ST_TRIM_A, ST_RECENTRE, ST_TRIM_B, ST_FINAL:   step_of = FLAG_SKEW;
            ST_CENTRE:                                     step_of = FLAG_CENTRE;
            ST_ALIGN:                                      step_of = FLAG_ALIGN;
            default:                                       step_of = FLAG_CHECK;
        endcase
    endfunction

    // codes
    logic [5:0] dac [0:31];
    logic [5:0] trim [0:31];
    logic [5:0] target [0:7];

    // The library's flip-flops have only an inverted output, so the DAC and trim codes are held inverted and reach
    // their ports without an inverter
    logic [5:0] dac_inverse [0:31];
    logic [5:0] trim_inverse [0:31];
    always @*
        for (int i = 0; i < 32; i++) begin
            dac[i] = ~dac_inverse[i];
            trim[i] = ~trim_inverse[i];
        end

    // Slice state of the loops of steps 1 and 3. In the final vote, deviation and saved hold the signed vote sums
    // of the lower and the upper code. The state turns as a ring by one place every cycle, so its flip-flops
    // need no enable. A slice pass starts at the slice that reaches place 0 as its figures are ready, because
    // the passes of steps 1 and 3 do not depend on the order of the slices.
    logic [31:0]       slice_done, slice_first, slice_up;
    logic [6:0]        slice_deviation [0:31];
    logic signed [6:0] slice_saved [0:31];
    logic [4:0]        ring_slice;
    logic              slices_done;

    // Odd places of the ring hold their bits inverted, so each place drives the next without an inverter
    localparam logic [31:0] INVERTED_PLACES = 32'hAAAA_AAAA;
    assign slices_done = &(slice_done ^ INVERTED_PLACES);

    // DQ state of steps 2 to 6; the centring keeps its left edge in the magnitude register. Apart from the codes,
    // the moves and the restores, it turns as a ring by one place for every DQ written, so the DQ in the figure
    // stage is at place 0. A pass cut short by a flag leaves the ring turned, which does no harm, because a
    // training writes every entry before it reads it.
    logic [7:0]        dq_done, dq_first, dq_later, dq_found, dq_move, dq_restore, centre_right_side;
    logic [5:0]        code_a [0:7];
    logic [6:0]        dq_magnitude [0:7];
    logic [1:0]        centre_phase [0:7];
    logic signed [5:0] centre_low [0:7];
    logic signed [5:0] centre_high [0:7];
    logic [4:0]        slip [0:7];
    logic [2:0]        marker_frame [0:7];
    logic [1:0]        delay [0:7];

    // sequencer
    logic [4:0]  state;
    logic [3:0]  stage;
    logic [15:0] timer, step_timer;
    logic [15:0] words_left;
    logic [7:0]  moves;
    logic [3:0]  outer_moves;
    logic [2:0]  sar_bit;
    logic        tracking;
    logic        invert;
    logic [1:0]  recentre_phase;
    logic [2:0]  final_phase;
    logic [3:0]  tries;
    logic [6:0]  trial;
    logic [3:0]  look;
    logic [2:0]  frame;
    logic [2:0]  latest, latest_spread;
    logic        trained_once;
    logic [2:0]  pattern_now;
    logic        fail_seen;
    logic [2:0]  fail_dq;
    logic [2:0]  fail_slice;

    // eye scan
    logic              scan_en;
    logic signed [4:0] scan_target;
    logic [5:0]        scan_saved;

    // evaluation pipeline: one slice or one DQ a cycle
    logic [5:0]  eval_index;
    logic        pipe_valid, figure_valid;
    logic [4:0]  pipe_index, figure_index;
    logic [47:0] pipe_counts;
    logic [10:0] half;
    logic        count_start, counting;
    logic        slice_stage;

    always @* slice_stage = (stage == ST_OFFSET) || (stage == ST_TRIM_A) || (stage == ST_TRIM_B) ||
                            (stage == ST_FINAL) || (stage == ST_RECENTRE && recentre_phase != 2'd0);

    // every code at its target
    logic common_settled, settled;
    always @* begin
        common_settled = 1'b1;
        for (int d = 0; d < 8; d++) common_settled = common_settled && (common_now[6 * d +: 6] == target[d]);
        settled = common_settled && (scan_offset == scan_target);
    end

    // first DQ without the marker
    logic [2:0] first_missing;
    always @* begin
        first_missing = 3'd0;
        for (int d = 7; d >= 0; d--)
            if (!dq_found[d]) first_missing = 3'(d);
    end

    // spread of the marker words if the latest were word `look`
    logic [2:0] spread;
    always @* begin
        spread = 3'd0;
        for (int d = 0; d < 8; d++)
            if (3'(look[2:0] - marker_frame[d]) > spread) spread = 3'(look[2:0] - marker_frame[d]);
    end

    // The spread is registered and compared a cycle later, because both in one cycle miss setup at the slow corner
    logic [2:0] spread_held, look_held;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            spread_held <= 3'd0;
            look_held   <= 3'd0;
        end else begin
            spread_held <= spread;
            look_held   <= look[2:0];
        end

    wire start_now = start || (auto_start && !trained_once);
    assign trained = trained_once;

    // words a measurement counts
    logic [15:0] measure_words;
    always @*
        case (stage)
            ST_COARSE_A, ST_COARSE_B, ST_TRIM_A, ST_RECENTRE, ST_TRIM_B, ST_FINAL: measure_words = {8'd0, vote_words};
            ST_CHECK:                                                             measure_words = check_words;
            default:                                                              measure_words = {8'd0, count_words};
        endcase

    // shared reads of the counts, the trims and the DAC codes
    logic [2:0]  count_dq, group_dq;
    logic [4:0]  read_index, issue_index;
    logic [47:0] dq_counts;
    logic [5:0]  trim_group [0:3];
    always @* begin
        issue_index = slice_stage ? ring_slice + 5'd2 : {2'b00, eval_index[2:0]};
        count_dq = (stage == ST_SCAN_END) ? scan_index[4:2] : slice_stage ? issue_index[4:2] : issue_index[2:0];
        dq_counts = counts[48 * count_dq +: 48];
        group_dq = slice_stage ? figure_index[4:2] : pipe_index[2:0];
        for (int s = 0; s < 4; s++) trim_group[s] = trim[4 * group_dq + s];
        read_index = (stage == ST_SCAN) ? scan_index : figure_index;
    end

    // figures of the slice in the pipeline
    logic [11:0]        slice_count;
    logic signed [13:0] difference, vote;
    logic [6:0]         deviation;
    logic signed [6:0]  vote_clipped;

    always @* begin
        slice_count = pipe_counts[12 * pipe_index[1:0] +: 12];
        difference = $signed({2'b00, slice_count}) - $signed({3'b000, half});
        vote = (RISING[pipe_index[1:0]] ^ invert) ? difference : -difference;
        deviation = magnitude(15'(difference));
        vote_clipped = vote_add(7'sd0, vote);
    end

    // figures of the DQ in the pipeline
    logic signed [14:0] balance;
    logic signed [8:0]  trim_sum;
    logic               pass;
    logic [1:0]         worst;
    logic [11:0]        worst_count;

    always @* begin

        // A slice votes late when it decides the slope it assumes. The half windows of the rising and the falling
        // slices cancel in the summed vote, which is the balance or, with the pattern inverted, its negative.
        balance = 15'sd0;
        for (int s = 0; s < 4; s++)
            if (RISING[s]) balance = balance + $signed({3'b000, pipe_counts[12 * s +: 12]});
            else           balance = balance - $signed({3'b000, pipe_counts[12 * s +: 12]});

        trim_sum = -9'sd128;
        for (int s = 0; s < 4; s++) trim_sum = trim_sum + $signed({3'b000, trim_group[s]});

        pass = 1'b1;
        worst = 2'd0;
        worst_count = pipe_counts[11:0];
        for (int s = 0; s < 4; s++) begin
            if (pipe_counts[12 * s +: 12] != 12'd0) pass = 1'b0;
            if (pipe_counts[12 * s +: 12] > worst_count) begin
                worst = 2'(s);
                worst_count = pipe_counts[12 * s +: 12];
            end
        end
    end

    // figures, registered
    logic [6:0]        figure_deviation, figure_vote_magnitude, figure_trim_magnitude;
    logic signed [6:0] figure_vote;
    logic              figure_majority, figure_late, figure_vote_zero, figure_common_late, figure_pass;
    logic              figure_recentre_up, figure_recentre_needed;
    logic [1:0]        figure_worst;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            figure_valid <= 1'b0;
            figure_index <= 5'd0;
            figure_deviation <= 7'd0;
            figure_vote <= 7'sd0;
            figure_majority <= 1'b0;
            figure_late <= 1'b0;
            figure_vote_zero <= 1'b0;
            figure_common_late <= 1'b0;
            figure_vote_magnitude <= 7'd0;
            figure_trim_magnitude <= 7'd0;
            figure_recentre_up <= 1'b0;
            figure_recentre_needed <= 1'b0;
            figure_pass <= 1'b0;
            figure_worst <= 2'd0;
        end else begin
            // A start drops the figures in flight, which would otherwise land on the state of the new step 1
            figure_valid <= pipe_valid && !start_now;
            figure_index <= pipe_index;

            // take the figures of both kinds every cycle, and the pass reads its own kind
            figure_deviation <= deviation;
            figure_vote <= vote_clipped;
            figure_majority <= difference > 0;
            figure_late <= vote > 0;
            figure_vote_zero <= slice_stage ? vote == 0 : balance == 0;
            figure_common_late <= invert ? balance < 0 : balance > 0;
            figure_vote_magnitude <= magnitude(balance);
            figure_trim_magnitude <= magnitude(15'(trim_sum));
            figure_recentre_up <= trim_sum > 0;
            figure_recentre_needed <= magnitude(15'(trim_sum)) > {1'b0, trim_per_pi, 1'b0};
            figure_pass <= pass;
            figure_worst <= worst;
        end

    // state of the slice whose figures are ready
    logic [2:0]         eval_dq;
    logic [1:0]         eval_slice;
    logic [5:0]         dac_now, trim_now;
    logic signed [6:0]  saved_now, lower_sum;
    logic [6:0]         trim_total;
    always @* begin
        eval_dq = figure_index[4:2];
        eval_slice = figure_index[1:0];
        dac_now = dac[read_index];
        trim_now = trim_group[figure_index[1:0]];
        saved_now = slice_saved[0];
        lower_sum = $signed(slice_deviation[0]);
        trim_total = {1'b0, trim_now} + {1'b0, saved_now[5:0]};
    end

    // One adder moves the DAC code, for the scan by the scan's offset and in step 1 toward the majority. On a
    // reversal the majority points away from the previous move, so the step back is the same sum.
    logic [5:0] dac_stepped;
    logic signed [7:0] dac_move;
    always @* begin
        if (stage == ST_SCAN) dac_move = 8'(dac_value(scan_en ? scan_saved : dac_now)) + {{3{scan_dac[4]}}, scan_dac};
        else                  dac_move = 8'(dac_value(dac_now)) + (figure_majority ? 8'sd1 : -8'sd1);
        dac_stepped = dac_raw(dac_clip(dac_move));
    end

    // next state of the slice in the pipeline
    logic [5:0]        next_dac, next_trim;
    logic              next_done, fails_now, next_first, next_up;
    logic [6:0]        next_deviation;
    logic signed [6:0] next_saved;
    always @* begin
        next_dac = dac_now;
        next_trim = trim_now;
        next_done = slice_done[0];
        fails_now = 1'b0;
        next_first = slice_first[0];
        next_up = slice_up[0];
        next_deviation = slice_deviation[0];
        next_saved = saved_now;
        case (stage)

            // offset: successive approximation on sign and magnitude, then track to the first reversal
            ST_OFFSET:
                if (!tracking) begin
                    if (sar_bit == 3'd5) next_dac = {~figure_majority, 5'b10000};
                    else begin
                        if (dac_now[5] == figure_majority) next_dac[sar_bit] = 1'b0;
                        if (sar_bit != 3'd0) next_dac[sar_bit - 3'd1] = 1'b1;
                    end
                end else if (!next_done) begin
                    if (!next_first && figure_majority != next_up) begin
                        if (figure_deviation > next_deviation) next_dac = dac_stepped;
                        next_done = 1'b1;
                    end else if (moves >= {4'd0, track_max}) begin
                        next_done = 1'b1;
                        fails_now = 1'b1;
                    end else begin
                        next_first = 1'b0;
                        next_up = figure_majority;
                        next_deviation = figure_deviation;
                        next_dac = dac_stepped;
                    end
                end

            // Final vote: each slice takes the lower or the upper code around the mean of its two trims, by the
            // summed votes of both crossings at each code
            ST_FINAL:
                case (final_phase)
                    3'd0: begin
                        next_trim = trim_total[6:1];
                        next_done = !trim_total[0];
                        next_deviation = 7'd0;
                        next_saved = 7'sd0;
                    end
                    3'd1:
                        if (!next_done) begin
                            next_deviation = vote_add(lower_sum, 14'(figure_vote));
                            next_trim = trim_now + 6'd1;
                        end
                    3'd2:
                        if (!next_done) next_saved = vote_add(saved_now, 14'(figure_vote));
                    3'd3:
                        if (!next_done) begin
                            next_saved = vote_add(saved_now, 14'(figure_vote));
                            next_trim = trim_now - 6'd1;
                        end
                    default:
                        if (!next_done) begin
                            if (magnitude(15'(saved_now)) < magnitude(15'(vote_add(lower_sum, 14'(figure_vote)))))
                                next_trim = trim_now + 6'd1;
                            next_done = 1'b1;
                        end
                endcase

            // skew: each trim against its own vote until it reverses; the re-centring first restarts or restores
            // the slices of the DQ that moved
            default:
                if (stage == ST_RECENTRE && recentre_phase == 2'd1) begin
                    if (dq_move[eval_dq]) begin
                        next_done = 1'b0;
                        next_first = 1'b1;
                    end
                    if (dq_restore[eval_dq]) next_trim = saved_now[5:0];
                end else if (!next_done) begin
                    if (next_first) next_saved = {1'b0, trim_now};
                    if (!next_first && (figure_vote_zero || figure_late != next_up)) begin
                        if (figure_deviation > next_deviation) next_trim = next_up ? trim_now + 6'd1 : trim_now - 6'd1;
                        next_done = 1'b1;
                    end else if (moves >= trim_max || (figure_late && trim_now == 6'd0) || (!figure_late && trim_now == 6'd63)) begin
                        next_done = 1'b1;
                        fails_now = 1'b1;
                    end else begin
                        next_first = 1'b0;
                        next_up = figure_late;
                        next_deviation = figure_deviation;
                        next_trim = figure_late ? trim_now - 6'd1 : trim_now + 6'd1;
                    end
                end
        endcase
    end

    // The scanned slice's offset code is written into its DAC register and its own code restored when the point
    // ends, so the DAC outputs need no multiplexer of their own
    logic       scan_apply, scan_stop, dac_write;
    logic [4:0] write_index;
    logic [5:0] write_dac;
    always @* begin
        scan_stop = scan_en && state == T_COUNT && words_left == 16'd0 && !counting;
        scan_apply = (state == T_PREPARE && stage == ST_SCAN) || (scan_en && !scan_stop);
        dac_write = (figure_valid && slice_stage) || scan_apply || scan_stop;
        write_index = (scan_apply || scan_stop) ? scan_index : figure_index;
        if (scan_stop)       write_dac = scan_saved;
        else if (scan_apply) write_dac = dac_stepped;
        else                 write_dac = next_dac;
    end

    // state of the DQ whose figures are ready
    logic [2:0]         dq_index;
    logic [5:0]         target_now, code_now, common_previous, common_best;
    logic signed [5:0]  low_now, high_now, probe, next_low, next_high, base, left_now;

    always @* begin
        dq_index = figure_index[2:0];
        target_now = target[dq_index];
        code_now = code_a[dq_index];
        low_now = centre_low[0];
        high_now = centre_high[0];
        left_now = $signed(dq_magnitude[0][5:0]);
        base = centre_right_side[0] ? 6'sd8 : -6'sd8;
        common_previous = dq_later[0] ? target_now - 6'd1 : target_now + 6'd1;
        common_best = (figure_vote_magnitude > dq_magnitude[0]) ? common_previous : target_now;
        probe = (low_now + high_now) >>> 1;
        next_low = (centre_phase[0] == 2'd2) ? (figure_pass ? low_now : probe)
                                              : (figure_pass ? probe : low_now);
        next_high = (centre_phase[0] == 2'd2) ? (figure_pass ? probe : high_now)
                                               : (figure_pass ? high_now : probe);
    end

    // One adder moves the common code from the coarse code, to the probes of the centring and halfway back in
    // the second coarse search
    logic       narrow;
    logic [5:0] code_offset, code_moved;
    always @* begin
        narrow = next_high - next_low > 6'sd1;
        if (stage != ST_CENTRE) code_offset = 6'($signed(6'(common_best - code_now)) >>> 1);
        else
            case (centre_phase[0])
                2'd0:    code_offset = figure_pass ? 6'd4 : -6'd8;
                2'd1:    code_offset = figure_pass ? -6'd12 : 6'd0;
                default: code_offset = narrow ? 6'((next_low + next_high) >>> 1) :
                                       (centre_phase[0] == 2'd2) ? 6'(base + 6'sd4) : 6'((left_now + next_low) >>> 1);
            endcase
        code_moved = code_now + code_offset;
    end

    // next state of the DQ in the pipeline
    logic [5:0]        next_target, next_code;
    logic              next_dq_done, next_dq_first, next_later, next_move, next_restore, next_right, dq_fail_now;
    logic [6:0]        next_magnitude;
    logic [1:0]        next_phase;
    logic signed [5:0] next_centre_low, next_centre_high;
    logic [2:0]        dq_fail_slice;
    always @* begin
        next_target = target_now;
        next_code = code_now;
        next_dq_done = dq_done[0];
        next_dq_first = dq_first[0];
        next_later = dq_later[0];
        next_move = 1'b0;
        next_restore = 1'b0;
        next_right = centre_right_side[0];
        next_magnitude = dq_magnitude[0];
        next_phase = centre_phase[0];
        next_centre_low = low_now;
        next_centre_high = high_now;
        dq_fail_now = 1'b0;
        dq_fail_slice = 3'd7;
        if (!next_dq_done)
            case (stage)

                // coarse phase: move against the summed vote until it reverses
                ST_COARSE_A, ST_COARSE_B:
                    if (!next_dq_first && (figure_vote_zero || figure_common_late == next_later)) begin
                        if (stage == ST_COARSE_A) begin
                            next_target = common_best;
                            next_code = common_best;
                        end else next_target = code_moved;
                        next_dq_done = 1'b1;
                    end else if (moves >= coarse_max) begin
                        next_dq_done = 1'b1;
                        dq_fail_now = 1'b1;
                    end else begin
                        next_dq_first = 1'b0;
                        next_later = !figure_common_late;
                        next_magnitude = figure_vote_magnitude;
                        next_target = figure_common_late ? target_now - 6'd1 : target_now + 6'd1;
                    end

                // re-centring: move the common code toward the mean trim and stop on a reversal
                ST_RECENTRE:
                    if (!next_dq_first && figure_recentre_up != next_later) begin
                        if (figure_trim_magnitude > next_magnitude) begin
                            next_target = common_previous;
                            next_restore = 1'b1;
                        end
                        next_dq_done = 1'b1;
                    end else if (!figure_recentre_needed) next_dq_done = 1'b1;
                    else if (outer_moves >= centre_max) begin
                        next_dq_done = 1'b1;
                        dq_fail_now = 1'b1;
                    end else begin
                        next_dq_first = 1'b0;
                        next_magnitude = figure_trim_magnitude;
                        next_later = figure_recentre_up;
                        next_move = 1'b1;
                        next_target = figure_recentre_up ? target_now + 6'd1 : target_now - 6'd1;
                    end

                // centre: both edges of the error-free window by bisection
                ST_CENTRE:
                    case (next_phase)
                        2'd0:
                            if (figure_pass) begin
                                next_right = 1'b1;
                                next_centre_low = 6'sd0;
                                next_centre_high = 6'sd8;
                                next_target = code_moved;
                                next_phase = 2'd2;
                            end else begin
                                next_target = code_moved;
                                next_phase = 2'd1;
                            end
                        2'd1:
                            if (figure_pass) begin
                                next_right = 1'b0;
                                next_centre_low = -6'sd16;
                                next_centre_high = -6'sd8;
                                next_target = code_moved;
                                next_phase = 2'd2;
                            end else begin
                                next_target = code_moved;
                                next_dq_done = 1'b1;
                                dq_fail_now = 1'b1;
                            end
                        2'd2:
                            if (narrow) begin
                                next_centre_low = next_low;
                                next_centre_high = next_high;
                                next_target = code_moved;
                            end else begin
                                next_magnitude = {1'b0, next_high};
                                next_centre_low = base;
                                next_centre_high = base + 6'sd8;
                                next_target = code_moved;
                                next_phase = 2'd3;
                            end
                        default:
                            if (narrow) begin
                                next_centre_low = next_low;
                                next_centre_high = next_high;
                                next_target = code_moved;
                            end else begin
                                next_target = code_moved;
                                next_dq_done = 1'b1;
                            end
                    endcase

                // check: PRBS errors with retries
                default:
                    if (figure_pass) next_dq_done = 1'b1;
                    else if (tries >= check_retries) begin
                        next_dq_done = 1'b1;
                        dq_fail_now = 1'b1;
                        dq_fail_slice = {1'b0, figure_worst};
                    end
            endcase
    end

    // outputs
    always @* begin
        for (int i = 0; i < 32; i++) begin
            trim_code[6 * i +: 6] = trim[i];
            dac_code[6 * i +: 6] = dac[i];
        end
        for (int d = 0; d < 8; d++) begin
            common[6 * d +: 6] = target[d];
            word_phase[2 * d +: 2] = slip[d][4:3] ^ (slip[d][4:3] >> 1);
            bit_slip[3 * d +: 3] = slip[d][2:0];
            word_delay[2 * d +: 2] = delay[d];
            marker_word[3 * d +: 3] = marker_frame[d];
            scan_here[d] = scan_index[4:2] == 3'(d);
        end
        count_errors = (stage == ST_CENTRE) || (stage == ST_CHECK) || (stage == ST_SCAN);
        count_clear = count_start;
        count_enable = counting;
        scan_active = (stage == ST_SCAN) || (stage == ST_SCAN_END) || (scan_offset != 5'sd0);
    end

    // note the first failing DQ and slice
    logic       fail_now;
    logic [2:0] fail_now_dq, fail_now_slice;
    always @* begin
        fail_now = figure_valid && (slice_stage ? fails_now : dq_fail_now);
        fail_now_dq = slice_stage ? eval_dq : dq_index;
        fail_now_slice = slice_stage ? {1'b0, eval_slice} : dq_fail_slice;
    end

    task automatic raise_flag(input logic [3:0] step, input logic [3:0] d, input logic [2:0] s);
        flag_step <= step;
        flag_dq <= d;
        flag_slice <= s;
        state <= T_FLAG;
    endtask

    // end a sub-step, with its flag or on to the next
    task automatic end_stage();
        if (fail_seen) raise_flag(step_of(stage), {1'b0, fail_dq}, fail_slice);
        else begin
            if (stage == ST_OFFSET) line_mode <= LINE_OFF;
            stage <= stage + 4'd1;
            step_now <= (stage == ST_CHECK) ? 4'd0 : step_of(stage + 4'd1);
            step_timer <= 16'd0;
            timer <= 16'd0;
            state <= (pattern_of(stage + 4'd1) == pattern_now) ? T_PREPARE : T_DROP;
        end
    endtask

    // slice and DQ state, one write a cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 32; i++) begin
                dac_inverse[i] <= ~6'd0;
                trim_inverse[i] <= ~6'd32;
                slice_deviation[i] <= i[0] ? ~7'd0 : 7'd0;
                slice_saved[i] <= i[0] ? ~7'sd0 : 7'sd0;
            end
            slice_done <= INVERTED_PLACES;
            slice_first <= INVERTED_PLACES;
            slice_up <= INVERTED_PLACES;
            ring_slice <= 5'd0;
            for (int d = 0; d < 8; d++) begin
                code_a[d] <= 6'd0;
                dq_magnitude[d] <= 7'd0;
                centre_phase[d] <= 2'd0;
                centre_low[d] <= 6'sd0;
                centre_high[d] <= 6'sd0;
            end
            dq_done <= 8'd0;
            dq_first <= 8'd0;
            dq_later <= 8'd0;
            dq_move <= 8'd0;
            dq_restore <= 8'd0;
            centre_right_side <= 8'd0;
        end else begin
            if (figure_valid && slice_stage) trim_inverse[figure_index] <= ~next_trim;

            // turn the slice ring, with the new state of the slice at place 0
            ring_slice <= ring_slice + 5'd1;
            for (int i = 0; i < 31; i++) begin
                slice_deviation[i] <= ~slice_deviation[i + 1];
                slice_saved[i] <= ~slice_saved[i + 1];
            end
            if (figure_valid && slice_stage) begin
                slice_deviation[31] <= ~next_deviation;
                slice_saved[31] <= ~next_saved;
                slice_done <= ~{next_done, slice_done[31:1]};
                slice_first <= ~{next_first, slice_first[31:1]};
                slice_up <= ~{next_up, slice_up[31:1]};
            end else begin
                slice_deviation[31] <= ~slice_deviation[0];
                slice_saved[31] <= ~slice_saved[0];
                slice_done <= ~{slice_done[0], slice_done[31:1]};
                slice_first <= ~{slice_first[0], slice_first[31:1]};
                slice_up <= ~{slice_up[0], slice_up[31:1]};
            end
            if (dac_write) dac_inverse[write_index] <= ~write_dac;
            if (figure_valid && !slice_stage) begin
                code_a[dq_index] <= next_code;
                dq_move[dq_index] <= next_move;
                dq_restore[dq_index] <= next_restore;
                for (int d = 0; d < 7; d++) begin
                    dq_magnitude[d] <= dq_magnitude[d + 1];
                    centre_phase[d] <= centre_phase[d + 1];
                    centre_low[d] <= centre_low[d + 1];
                    centre_high[d] <= centre_high[d + 1];
                end
                dq_magnitude[7] <= next_magnitude;
                centre_phase[7] <= next_phase;
                centre_low[7] <= next_centre_low;
                centre_high[7] <= next_centre_high;
                dq_done <= {next_dq_done, dq_done[7:1]};
                dq_first <= {next_dq_first, dq_first[7:1]};
                dq_later <= {next_later, dq_later[7:1]};
                centre_right_side <= {next_right, centre_right_side[7:1]};
            end

            // start of a sub-step
            if (state == T_STAGE)
                case (stage)
                    ST_OFFSET, ST_TRIM_A, ST_TRIM_B: begin
                        slice_done <= INVERTED_PLACES;
                        slice_first <= ~INVERTED_PLACES;
                        if (stage == ST_TRIM_B)
                            for (int d = 0; d < 8; d++) code_a[d] <= target[d];
                    end
                    ST_COARSE_A, ST_COARSE_B, ST_RECENTRE, ST_CHECK: begin
                        dq_done <= 8'd0;
                        dq_first <= 8'hFF;
                    end
                    ST_CENTRE: begin
                        dq_done <= 8'd0;
                        for (int d = 0; d < 8; d++) begin
                            code_a[d] <= target[d];
                            centre_phase[d] <= 2'd0;
                        end
                    end
                    default: ;
                endcase

            // a start trains from step 1 with every code at its reset value
            if (start_now)
                for (int i = 0; i < 32; i++) begin
                    dac_inverse[i] <= ~6'd0;
                    trim_inverse[i] <= ~6'd32;
                end
        end

    // sequencer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= T_IDLE;
            stage <= 4'd0;
            timer <= 16'd0;
            step_timer <= 16'd0;
            words_left <= 16'd0;
            moves <= 8'd0;
            outer_moves <= 4'd0;
            sar_bit <= 3'd5;
            tracking <= 1'b0;
            invert <= 1'b0;
            recentre_phase <= 2'd0;
            final_phase <= 3'd0;
            tries <= 4'd0;
            trial <= 7'd0;
            look <= 4'd0;
            frame <= 3'd0;
            latest <= 3'd0;
            latest_spread <= 3'd7;
            trained_once <= 1'b0;
            pattern_now <= HIZ;
            pattern_sel <= HIZ;
            pattern_req <= 1'b0;
            fail_seen <= 1'b0;
            fail_dq <= 3'd0;
            fail_slice <= 3'd0;
            rx_reset <= 1'b1;
            line_mode <= LINE_OFF;
            busy <= 1'b0;
            train_done <= 1'b0;
            train_flag <= 1'b0;
            flag_step <= 4'd0;
            flag_dq <= 4'd0;
            flag_slice <= 3'd0;
            step_now <= 4'd0;
            train_time <= 16'd0;
            scan_en <= 1'b0;
            scan_target <= 5'sd0;
            scan_offset <= 5'sd0;
            scan_index <= 5'd0;
            scan_result <= 17'd0;
            scan_saved <= 6'd0;
            eval_index <= 6'd0;
            pipe_valid <= 1'b0;
            pipe_index <= 5'd0;
            pipe_counts <= 48'd0;
            half <= 11'd0;
            count_start <= 1'b0;
            counting <= 1'b0;
            dq_found <= 8'd0;
            for (int d = 0; d < 8; d++) begin
                target[d] <= 6'd0;
                slip[d] <= 5'd0;
                marker_frame[d] <= 3'd0;
                delay[d] <= 2'd0;
            end
        end else begin
            frame <= frame + 3'd1;
            timer <= timer + 16'd1;

            // keep the scanned slice's own DAC code while the scan holds its place
            if (!scan_en) scan_saved <= dac_now;
            pipe_valid <= 1'b0;
            pipe_index <= issue_index;
            pipe_counts <= dq_counts;
            count_start <= 1'b0;
            counting <= 1'b0;
            if (busy && train_time != 16'hFFFF) train_time <= train_time + 16'd1;
            if (figure_valid && !slice_stage) target[dq_index] <= next_target;
            if (fail_now && (!fail_seen || {fail_now_dq, fail_now_slice} < {fail_dq, fail_slice})) begin
                fail_seen <= 1'b1;
                fail_dq <= fail_now_dq;
                fail_slice <= fail_now_slice;
            end

            // A sub-step restarts its timer, so the count goes before the sequencer's own assignments
            if (busy && state != T_FLAG && state != T_DONE) step_timer <= step_timer + 16'd1;

            // step the scanned slice once every common code stands still
            if (scan_offset != scan_target && common_settled)
                scan_offset <= (scan_offset < scan_target) ? scan_offset + 5'sd1 : scan_offset - 5'sd1;

            case (state)
                // An eye-scan point asks the DRAM for its pattern, moves the slice, counts, walks back and
                // releases the DRAM again
                T_IDLE:
                    if (scan_start && !start_now) begin
                        scan_index <= {scan_dq, scan_slice};
                        scan_result <= 17'd0;
                        stage <= ST_SCAN;
                        timer <= 16'd0;
                        state <= (pattern_now == pattern_of(ST_SCAN)) ? T_PREPARE : T_DROP;
                    end

                // four-phase handshake with the DRAM
                T_DROP: begin
                    pattern_req <= 1'b0;
                    if (!ack && !pattern_req) begin
                        timer <= 16'd0;
                        state <= T_RAISE;
                    end else if (timer >= pattern_timeout) raise_flag(FLAG_PATTERN, 4'd15, 3'd7);
                end

                T_RAISE: begin
                    pattern_sel <= pattern_of(stage);
                    pattern_req <= 1'b1;
                    if (ack && pattern_req) begin
                        pattern_now <= pattern_of(stage);
                        timer <= 16'd0;
                        if (stage == ST_SCAN_END) begin
                            scan_result <= {1'b1, 4'd0, dq_counts[12 * scan_index[1:0] +: 12]};
                            stage <= 4'd0;
                            state <= T_IDLE;
                        end else state <= (stage == ST_END) ? T_DONE : T_PREPARE;
                    end else if (timer >= pattern_timeout) raise_flag(FLAG_PATTERN, 4'd15, 3'd7);
                end

                // line mode of the step
                T_PREPARE:
                    if (stage == ST_SCAN) begin
                        scan_en <= 1'b1;
                        scan_target <= scan_pi;
                        state <= T_CODES;
                    end
                    else if (stage == ST_OFFSET) begin
                        line_mode <= LINE_CAL;
                        rx_reset <= 1'b0;
                        if (!cal_on) timer <= 16'd0;
                        else if (timer >= {6'd0, cal_settle}) state <= T_STAGE;
                    end else begin
                        line_mode <= LINE_READ;
                        state <= T_STAGE;
                    end

                // start a sub-step
                T_STAGE: begin
                    moves <= 8'd0;
                    outer_moves <= 4'd0;
                    eval_index <= 6'd0;
                    state <= T_CODES;
                    case (stage)
                        ST_OFFSET: begin
                            sar_bit <= 3'd5;
                            tracking <= 1'b0;
                        end
                        ST_COARSE_A, ST_COARSE_B: invert <= (stage == ST_COARSE_B);
                        ST_TRIM_A: invert <= 1'b0;
                        ST_TRIM_B: begin
                            invert <= 1'b1;
                            for (int d = 0; d < 8; d++) target[d] <= target[d] + 6'd16;
                        end
                        ST_RECENTRE: begin
                            invert <= 1'b0;
                            recentre_phase <= 2'd0;
                            state <= T_EVAL;
                        end
                        ST_FINAL: begin
                            invert <= 1'b1;
                            final_phase <= 3'd0;
                            state <= T_EVAL;
                        end
                        ST_CENTRE:
                            for (int d = 0; d < 8; d++) target[d] <= target[d] + 6'd8;
                        ST_ALIGN: begin
                            trial <= 7'd0;
                            dq_found <= 8'd0;
                            for (int d = 0; d < 8; d++) slip[d] <= 5'd0;
                            timer <= 16'd0;
                            state <= T_ALIGN_WAIT;
                        end
                        ST_CHECK: tries <= 4'd0;
                        default: state <= T_DONE;
                    endcase
                end

                // measure: wait for the codes, settle, then count words
                T_CODES:
                    if (settled) begin
                        timer <= {8'd0, settle};
                        state <= T_SETTLE;
                    end

                T_SETTLE:
                    if (!settled) state <= T_CODES;
                    else if (timer != 16'd0) timer <= timer - 16'd1;
                    else begin
                        count_start <= 1'b1;
                        half <= {1'b0, measure_words[7:0], 2'b00};
                        words_left <= measure_words;
                        state <= T_COUNT;
                    end

                // the counters clear in the first cycle and add in the next `words_left`
                T_COUNT:
                    if (words_left != 16'd0) begin
                        counting <= 1'b1;
                        words_left <= words_left - 16'd1;
                    end else if (counting) ;
                    else if (stage == ST_SCAN) begin
                        scan_en <= 1'b0;
                        scan_target <= 5'sd0;
                        state <= T_SCAN_BACK;
                    end else begin
                        eval_index <= 6'd0;
                        state <= T_EVAL;
                    end

                // take the slices or the DQ in turn
                T_EVAL:
                    if (eval_index != (slice_stage ? 6'd32 : 6'd8)) begin
                        pipe_valid <= 1'b1;
                        eval_index <= eval_index + 6'd1;
                    end else if (!pipe_valid && !figure_valid) begin
                        eval_index <= 6'd0;
                        state <= T_NEXT;
                    end

                T_NEXT: begin
                    state <= T_CODES;
                    case (stage)
                        // step 1 ends once cal_en has fallen, so step 2 never sees it
                        ST_OFFSET:
                            if (!tracking) begin
                                if (sar_bit == 3'd0) tracking <= 1'b1;
                                else sar_bit <= sar_bit - 3'd1;
                            end else if (slices_done) begin
                                line_mode <= LINE_OFF;
                                if (cal_on) state <= T_NEXT;
                                else end_stage();
                            end else moves <= moves + 8'd1;
                        ST_TRIM_A, ST_TRIM_B: begin
                            moves <= moves + 8'd1;
                            if (slices_done) end_stage();
                        end
                        ST_RECENTRE:
                            case (recentre_phase)
                                2'd0: begin
                                    recentre_phase <= 2'd1;
                                    state <= T_EVAL;
                                end
                                2'd1:
                                    if (&dq_done) end_stage();
                                    else begin
                                        recentre_phase <= 2'd2;
                                        moves <= 8'd0;
                                        outer_moves <= outer_moves + 4'd1;
                                    end
                                default: begin
                                    moves <= moves + 8'd1;
                                    if (slices_done) begin
                                        if (fail_seen) end_stage();
                                        else begin
                                            recentre_phase <= 2'd0;
                                            step_timer <= 16'd0;
                                            state <= T_EVAL;
                                        end
                                    end
                                end
                            endcase
                        ST_FINAL: begin
                            final_phase <= final_phase + 3'd1;
                            if (final_phase == 3'd2) begin
                                invert <= 1'b0;
                                for (int d = 0; d < 8; d++) target[d] <= code_a[d];
                            end
                            if (final_phase == 3'd4) end_stage();
                        end
                        ST_COARSE_A, ST_COARSE_B: begin
                            moves <= moves + 8'd1;
                            if (&dq_done) end_stage();
                        end
                        ST_CENTRE:
                            if (&dq_done) end_stage();
                        ST_CHECK:
                            if (&dq_done) end_stage();
                            else tries <= tries + 4'd1;
                        default: end_stage();
                    endcase
                end

                // align: try each slip of every DQ that has not seen the marker over a frame of eight words
                T_ALIGN_WAIT:
                    if (timer >= 16'd8) begin
                        look <= 4'd0;
                        state <= T_ALIGN_LOOK;
                    end

                T_ALIGN_LOOK: begin
                    look <= look + 4'd1;
                    for (int d = 0; d < 8; d++)
                        if (!dq_found[d] && marker_seen[d]) begin
                            dq_found[d] <= 1'b1;
                            marker_frame[d] <= frame;
                        end
                    if (look == 4'd7) state <= T_ALIGN_END;
                end

                T_ALIGN_END:
                    if (&dq_found) begin
                        look <= 4'd0;
                        latest_spread <= 3'd7;
                        state <= T_LATEST;
                    end else if (trial == 7'd63) raise_flag(FLAG_ALIGN, {1'b0, first_missing}, 3'd7);
                    else begin
                        trial <= trial + 7'd1;
                        for (int d = 0; d < 8; d++)
                            if (!dq_found[d]) slip[d] <= 5'(trial + 7'd1);
                        timer <= 16'd0;
                        state <= T_ALIGN_WAIT;
                    end

                // Delay every DQ to the latest marker, taken the short way round the eight-word frame. A spread of
                // four words or more could be read either way round the frame, so it ends training with flag ALIGN.
                T_LATEST:
                    if (look != 4'd9) begin
                        if (look != 4'd0 && spread_held < latest_spread) begin
                            latest <= look_held;
                            latest_spread <= spread_held;
                        end
                        look <= look + 4'd1;
                    end else if (latest_spread[2]) raise_flag(FLAG_ALIGN, 4'd15, 3'd7);
                    else begin
                        for (int d = 0; d < 8; d++) delay[d] <= 2'(latest - marker_frame[d]);
                        end_stage();
                    end

                T_DONE: begin
                    busy <= 1'b0;
                    train_done <= 1'b1;
                    step_now <= 4'd0;
                    state <= T_IDLE;
                end

                T_FLAG: begin
                    busy <= 1'b0;
                    train_flag <= 1'b1;
                    state <= T_IDLE;
                end

                // The scanned slice walks back, and its last moved bits leave the data path within `settle`
                T_SCAN_BACK:
                    if (scan_offset != 5'sd0) timer <= 16'd0;
                    else if (timer >= {8'd0, settle}) begin
                        stage <= ST_SCAN_END;
                        timer <= 16'd0;
                        state <= T_DROP;
                    end

                default: state <= T_IDLE;
            endcase

            // every sub-step has its own time-out
            if (busy && state != T_FLAG && state != T_DONE && step_timer >= step_timeout)
                raise_flag(step_of(stage), 4'd15, 3'd7);

            // a start ends whatever runs and trains from step 1
            if (start_now) begin
                trained_once <= 1'b1;
                busy <= 1'b1;
                train_done <= 1'b0;
                train_flag <= 1'b0;
                flag_step <= 4'd0;
                flag_dq <= 4'd0;
                flag_slice <= 3'd0;
                fail_seen <= 1'b0;
                train_time <= 16'd0;
                step_timer <= 16'd0;
                timer <= 16'd0;
                stage <= ST_OFFSET;
                step_now <= FLAG_OFFSET;
                line_mode <= LINE_OFF;
                pipe_valid <= 1'b0;
                count_start <= 1'b0;
                counting <= 1'b0;
                scan_en <= 1'b0;
                scan_target <= 5'sd0;
                for (int d = 0; d < 8; d++) begin
                    target[d] <= 6'd0;
                    slip[d] <= 5'd0;
                    delay[d] <= 2'd0;
                end
                state <= pattern_req ? T_DROP : T_RAISE;
            end
        end

endmodule
