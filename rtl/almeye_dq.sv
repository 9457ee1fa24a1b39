// Byte logic, one DQ

module almeye_dq (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         rx_clk,
    input  logic         rx_rst,
    input  logic [7:0]   rx_data,

    // command from the sequencer
    input  logic [3:0]   command,
    input  logic         go,
    output logic         done,
    output logic         fail,
    output logic [2:0]   fail_slice,

    // settings
    input  logic [7:0]   settle,
    input  logic [7:0]   count_words,
    input  logic [7:0]   vote_words,
    input  logic [3:0]   track_max,
    input  logic [7:0]   coarse_max,
    input  logic [7:0]   trim_max,
    input  logic [4:0]   trim_per_pi,
    input  logic [3:0]   centre_max,
    input  logic [15:0]  check_words,
    input  logic [3:0]   check_retries,
    input  logic         prbs15,
    input  logic [2:0]   frame,
    input  logic [1:0]   word_delay,
    input  logic         scan_en,
    input  logic [1:0]   scan_slice,
    input  logic [4:0]   scan_pi,
    input  logic [4:0]   scan_dac,

    // codes and results
    output logic [23:0]  pi_gray,
    output logic [23:0]  pi_code,
    output logic [23:0]  trim_code,
    output logic [23:0]  dac_code,
    output logic [63:0]  error_counts,
    output logic [4:0]   slip,
    output logic [2:0]   marker_frame,
    output logic [31:0]  word,
    output logic         word_valid,
    output logic         fifo_error
);

    localparam logic [3:0] CMD_OFFSET = 4'd1, CMD_COARSE_A = 4'd2, CMD_COARSE_B = 4'd3, CMD_TRIM = 4'd4,
                           CMD_RECENTRE = 4'd5, CMD_CENTRE = 4'd6, CMD_ALIGN = 4'd7, CMD_CHECK = 4'd8,
                           CMD_SCAN = 4'd9, CMD_TRIM_B = 4'd10;
    localparam logic [31:0] MARKER = 32'h6B1E_C5D3;
    localparam logic [3:0]  RISING = 4'b0101;  // slices that see a rising crossing of CLK1010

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

    // receive word
    logic [31:0] fifo_word;
    logic        fifo_valid;

    almeye_rx_word receive (
        .rx_clk(rx_clk), .rx_rst(rx_rst), .rx_data(rx_data), .clk(clk), .rst_n(rst_n),
        .word(fifo_word), .word_valid(fifo_valid), .fifo_error(fifo_error)
    );

    // align by bit slip
    logic [31:0] previous_word, aligned;
    logic        aligned_valid;
    logic [63:0] window;
    assign window = {fifo_word, previous_word};
    assign aligned = window[slip +: 32];
    assign aligned_valid = fifo_valid;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)          previous_word <= 32'd0;
        else if (fifo_valid) previous_word <= fifo_word;

    // delay by whole words
    logic [31:0] delayed [0:2];
    logic [2:0]  delayed_valid;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 3; i++) delayed[i] <= 32'd0;
            delayed_valid <= 3'd0;
        end else begin
            delayed[0] <= aligned;
            for (int i = 1; i < 3; i++) delayed[i] <= delayed[i - 1];
            delayed_valid <= {delayed_valid[1:0], aligned_valid};
        end
    assign word       = (word_delay == 2'd0) ? aligned : delayed[word_delay - 2'd1];
    assign word_valid = (word_delay == 2'd0) ? aligned_valid : delayed_valid[word_delay - 2'd1];

    // check PRBS
    logic [31:0] bit_errors;
    logic        checked_valid;
    almeye_prbs_check check (
        .clk(clk), .rst_n(rst_n), .prbs15(prbs15), .word(aligned), .valid(aligned_valid),
        .errors(bit_errors), .errors_valid(checked_valid)
    );

    // Bit i of the aligned word was decided by slice (i + slip + 1) mod 4. Steps 1 to 3 count ones and the
    // other measurements count errors, so one set of counters serves both.
    logic [3:0]  active;
    logic        count_errors;
    logic [31:0] counted;
    logic [3:0]  group_count [0:3];
    logic [3:0]  slice_count [0:3];
    always @* begin
        count_errors = (active == CMD_CENTRE) || (active == CMD_CHECK) || (active == CMD_SCAN);
        counted = count_errors ? bit_errors : aligned;
        for (int g = 0; g < 4; g++) begin
            group_count[g] = 4'd0;
            for (int j = 0; j < 8; j++) group_count[g] = group_count[g] + {3'd0, counted[4 * j + g]};
        end
        for (int s = 0; s < 4; s++) slice_count[s] = group_count[2'(s - slip - 1)];
    end

    // codes
    logic [5:0] common, common_now;
    logic signed [4:0] scan_now, scan_target;
    logic [1:0] scan_turn;
    logic [5:0] scan_pi_code;
    logic [5:0] pi_now [0:3];
    logic [5:0] trim [0:3];
    logic [5:0] dac [0:3];
    logic       settled;

    always @* begin
        scan_target = scan_en ? $signed(scan_pi) : 5'sd0;
        settled = (common_now == common) && (scan_now == scan_target);
        scan_pi_code = common_now + {scan_turn, 4'd0} + 6'(scan_now);
        for (int s = 0; s < 4; s++) pi_now[s] = (scan_turn == 2'(s)) ? scan_pi_code : common_now + 6'(16 * s);
    end

    // Step the interpolators one Gray code a cycle, first the common code the short way round, then the offset
    // of the scanned slice. The scanned slice changes only while its offset is zero.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            common_now <= 6'd0;
            scan_now   <= 5'sd0;
            scan_turn  <= 2'd0;
            pi_gray    <= {6'h28, 6'h30, 6'h18, 6'h00};
        end else begin
            if (common_now != common)
                common_now <= (6'(common - common_now) < 6'd32) ? common_now + 6'd1 : common_now - 6'd1;
            else if (scan_now != scan_target)
                scan_now <= (scan_now < scan_target) ? scan_now + 5'sd1 : scan_now - 5'sd1;
            if (scan_now == 5'sd0) scan_turn <= scan_slice;
            for (int s = 0; s < 4; s++) pi_gray[6 * s +: 6] <= pi_now[s] ^ (pi_now[s] >> 1);
        end

    logic [5:0] scan_code;
    always @* begin
        scan_code = dac_raw(dac_clip(8'(dac_value(dac[scan_slice])) + {{3{scan_dac[4]}}, scan_dac}));
        for (int s = 0; s < 4; s++) begin
            pi_code[6 * s +: 6]   = pi_now[s];
            trim_code[6 * s +: 6] = trim[s];
            dac_code[6 * s +: 6]  = (scan_en && scan_slice == 2'(s)) ? scan_code : dac[s];
        end
    end

    // measurement: wait for the codes, settle, then count words
    localparam logic [1:0] M_IDLE = 2'd0, M_SETTLE = 2'd1, M_COUNT = 2'd2;
    logic [1:0]  measure_state;
    logic        measure_go, measure_done;
    logic [15:0] measure_words, measure_left;
    logic [7:0]  measure_timer;
    logic [11:0] counts [0:3];
    logic [10:0] ones [0:3];
    logic [11:0] errors [0:3];

    // words a measurement counts
    always @*
        case (active)
            CMD_COARSE_A, CMD_COARSE_B, CMD_TRIM, CMD_TRIM_B, CMD_RECENTRE: measure_words = {8'd0, vote_words};
            CMD_CHECK:                                                      measure_words = check_words;
            default:                                                        measure_words = {8'd0, count_words};
        endcase

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            measure_state <= M_IDLE;
            measure_done  <= 1'b0;
            measure_left  <= 16'd0;
            measure_timer <= 8'd0;
            for (int s = 0; s < 4; s++) counts[s] <= 12'd0;
        end else begin
            measure_done <= 1'b0;
            case (measure_state)
                M_IDLE:
                    if (measure_go) begin
                        measure_timer <= settle;
                        measure_state <= M_SETTLE;
                    end
                M_SETTLE:
                    if (!settled) measure_timer <= settle;
                    else if (measure_timer != 8'd0) measure_timer <= measure_timer - 8'd1;
                    else begin
                        for (int s = 0; s < 4; s++) counts[s] <= 12'd0;
                        measure_left  <= measure_words;
                        measure_state <= M_COUNT;
                    end
                default:
                    if (measure_left == 16'd0) begin
                        measure_done  <= 1'b1;
                        measure_state <= M_IDLE;
                    end else if (checked_valid) begin
                        for (int s = 0; s < 4; s++)
                            if (counts[s] < 12'hFF8) counts[s] <= counts[s] + {8'd0, slice_count[s]};
                            else                     counts[s] <= 12'hFFF;
                        measure_left <= measure_left - 16'd1;
                    end
            endcase
        end

    always @*
        for (int s = 0; s < 4; s++) begin
            ones[s] = counts[s][10:0];
            errors[s] = counts[s];
            error_counts[16 * s +: 16] = {4'd0, counts[s]};
        end

    // figures of the last measurement
    logic [10:0] half;
    logic        invert;
    integer      halves;
    logic signed [13:0] rising_sum, vote_sum;
    logic        any_error;
    logic [12:0] vote_magnitude;

    // figures of the slice in turn, which the loops of steps 1 and 3 take one slice a cycle
    logic [1:0]  turn;
    logic signed [11:0] difference, vote;
    logic [10:0] deviation;
    logic        majority, late;

    always @* begin
        half = {measure_words[8:0], 2'b00};

        // a slice votes late when it decides the slope it assumes
        rising_sum = 14'sd0;
        halves = 0;
        any_error = 1'b0;
        for (int s = 0; s < 4; s++) begin
            if (RISING[s]) rising_sum = rising_sum + $signed({3'b000, ones[s]});
            else           rising_sum = rising_sum - $signed({3'b000, ones[s]});
            halves = halves + (RISING[s] ? -1 : 1);
            any_error = any_error | (errors[s] != 12'd0);
        end
        rising_sum = rising_sum + 14'(halves * $signed({3'b000, half}));
        vote_sum = invert ? -rising_sum : rising_sum;
        vote_magnitude = vote_sum[13] ? 13'(-vote_sum) : 13'(vote_sum);

        difference = $signed({1'b0, ones[turn]}) - $signed({1'b0, half});
        vote = (RISING[turn] ^ invert) ? difference : -difference;
        deviation = difference[11] ? 11'(-difference) : 11'(difference);
        majority = difference > 0;
        late = vote > 0;
    end

    // loop state
    localparam logic [3:0] S_IDLE = 4'd0, S_MEASURE = 4'd1, S_WAIT = 4'd2, S_EVALUATE = 4'd3, S_NEXT = 4'd4,
                           S_FINISH = 4'd5, S_RECENTRE = 4'd6, S_ALIGN_WAIT = 4'd7, S_ALIGN_LOOK = 4'd8,
                           S_DONE = 4'd9, S_SLICES = 4'd10;
    logic [3:0]  state;
    logic [2:0]  sar_bit;
    logic        tracking;
    logic [3:0]  slice_done, slice_fail, first, up;
    logic [7:0]  moves;
    logic [5:0]  previous_code [0:3];
    logic [10:0] previous_deviation [0:3];
    logic [7:0]  common_moves;
    logic        common_first;
    logic [5:0]  code_a;
    logic [1:0]  centre_phase;
    logic signed [5:0] low, high, base, probe, left_edge;
    logic [6:0]  align_tries;
    logic [3:0]  align_timer;
    logic [3:0]  tries;
    logic        recentre_first;

    // The coarse search and the re-centring never run at once, so they keep their previous position in the same
    // registers, and the trims of CLK1010 wait in the re-centring's copy of the trims while CLK0101 runs.
    logic        common_later;
    logic [5:0]  common_previous;
    logic [12:0] common_previous_magnitude;
    logic [5:0]  previous_trim [0:3];

    // figures the loops decide on
    logic        common_late, pass;
    logic [5:0]  common_best, common_middle;
    logic signed [5:0] next_low, next_high, next_middle, best_offset;
    logic signed [8:0] trim_sum;
    logic        recentre_up, recentre_needed;
    logic [8:0]  sum_magnitude;
    logic [1:0]  worst, failed_slice;
    logic [11:0] worst_count;

    always @* begin
        common_late = vote_sum > 0;
        common_best = (vote_magnitude > common_previous_magnitude) ? common_previous : common;
        common_middle = code_a + 6'($signed(6'(common_best - code_a)) >>> 1);

        pass = !any_error;
        next_low  = (centre_phase == 2'd2) ? (pass ? low : probe) : (pass ? probe : low);
        next_high = (centre_phase == 2'd2) ? (pass ? probe : high) : (pass ? high : probe);
        next_middle = (next_low + next_high) >>> 1;
        best_offset = (left_edge + next_low) >>> 1;

        trim_sum = -9'sd128;
        for (int s = 0; s < 4; s++) trim_sum = trim_sum + $signed({3'b000, trim[s]});
        recentre_up = trim_sum > 0;
        sum_magnitude = trim_sum[8] ? 9'(-trim_sum) : 9'(trim_sum);
        recentre_needed = sum_magnitude > {3'b000, trim_per_pi, 1'b0};

        worst = 2'd0;
        worst_count = errors[0];
        for (int s = 1; s < 4; s++)
            if (errors[s] > worst_count) begin
                worst = 2'(s);
                worst_count = errors[s];
            end
        failed_slice = 2'd0;
        for (int s = 3; s >= 0; s--)
            if (slice_fail[s]) failed_slice = 2'(s);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= S_IDLE;
            active <= 4'd0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_slice <= 3'd0;
            measure_go <= 1'b0;
            moves <= 8'd0;
            invert <= 1'b0;
            common <= 6'd0;
            for (int s = 0; s < 4; s++) begin
                trim[s] <= 6'd32;
                dac[s] <= 6'd0;
                previous_code[s] <= 6'd0;
                previous_deviation[s] <= 11'd0;
            end
            sar_bit <= 3'd5;
            tracking <= 1'b0;
            slice_done <= 4'd0;
            slice_fail <= 4'd0;
            first <= 4'd0;
            up <= 4'd0;
            common_moves <= 8'd0;
            common_later <= 1'b0;
            common_first <= 1'b0;
            common_previous <= 6'd0;
            common_previous_magnitude <= 13'd0;
            code_a <= 6'd0;
            centre_phase <= 2'd0;
            low <= 6'sd0;
            high <= 6'sd0;
            base <= 6'sd0;
            probe <= 6'sd0;
            left_edge <= 6'sd0;
            slip <= 5'd0;
            marker_frame <= 3'd0;
            align_tries <= 7'd0;
            align_timer <= 4'd0;
            tries <= 4'd0;
            for (int s = 0; s < 4; s++) previous_trim[s] <= 6'd32;
            recentre_first <= 1'b0;
            turn <= 2'd0;
        end else begin
            measure_go <= 1'b0;
            case (state)
                S_IDLE, S_DONE:
                    if (go) begin
                        active <= command;
                        done <= 1'b0;
                        fail <= 1'b0;
                        fail_slice <= 3'd0;
                        slice_done <= 4'd0;
                        slice_fail <= 4'd0;
                        first <= 4'hF;
                        moves <= 8'd0;
                        common_moves <= 8'd0;
                        common_first <= 1'b1;
                        tries <= 4'd0;
                        state <= S_MEASURE;
                        case (command)
                            CMD_OFFSET: begin
                                sar_bit <= 3'd5;
                                tracking <= 1'b0;
                                for (int s = 0; s < 4; s++) dac[s] <= 6'd0;
                            end
                            CMD_COARSE_A, CMD_COARSE_B: invert <= (command == CMD_COARSE_B);
                            CMD_TRIM: invert <= 1'b0;
                            CMD_TRIM_B: begin
                                invert <= 1'b1;
                                for (int s = 0; s < 4; s++) previous_trim[s] <= trim[s];
                            end
                            CMD_RECENTRE: begin
                                invert <= 1'b0;
                                recentre_first <= 1'b1;
                                state <= S_RECENTRE;
                            end
                            CMD_CENTRE: begin
                                centre_phase <= 2'd0;
                                code_a <= common;
                                probe <= 6'sd8;
                                common <= common + 6'd8;
                            end
                            CMD_ALIGN: begin
                                slip <= 5'd0;
                                align_tries <= 7'd0;
                                align_timer <= 4'd2;
                                state <= S_ALIGN_WAIT;
                            end
                            CMD_CHECK, CMD_SCAN: ;
                            default: state <= S_FINISH;
                        endcase
                    end

                S_MEASURE: begin
                    measure_go <= 1'b1;
                    state <= S_WAIT;
                end

                S_WAIT:
                    if (measure_done) state <= S_EVALUATE;

                S_EVALUATE: begin
                    state <= S_MEASURE;
                    case (active)

                        // offset and skew: each slice in turn
                        CMD_OFFSET, CMD_TRIM, CMD_TRIM_B, CMD_RECENTRE: begin
                            turn <= 2'd0;
                            state <= S_SLICES;
                        end

                        // common phase: move against the summed vote until it reverses
                        CMD_COARSE_A, CMD_COARSE_B:
                            if (!common_first && (vote_sum == 0 || common_late == common_later)) begin
                                if (active == CMD_COARSE_A) begin
                                    common <= common_best;
                                    code_a <= common_best;
                                end else common <= common_middle;
                                state <= S_FINISH;
                            end else if (common_moves >= coarse_max) begin
                                fail <= 1'b1;
                                fail_slice <= 3'd7;
                                state <= S_FINISH;
                            end else begin
                                common_first <= 1'b0;
                                common_later <= !common_late;
                                common_previous <= common;
                                common_previous_magnitude <= vote_magnitude;
                                common_moves <= common_moves + 8'd1;
                                common <= common_late ? common - 6'd1 : common + 6'd1;
                            end

                        // centre: find both edges of the error-free window by bisection
                        CMD_CENTRE:
                            case (centre_phase)
                                2'd0:
                                    if (pass) begin
                                        base <= 6'sd8;
                                        low <= 6'sd0;
                                        high <= 6'sd8;
                                        probe <= 6'sd4;
                                        common <= code_a + 6'd4;
                                        centre_phase <= 2'd2;
                                    end else begin
                                        probe <= -6'sd8;
                                        common <= code_a - 6'd8;
                                        centre_phase <= 2'd1;
                                    end
                                2'd1:
                                    if (pass) begin
                                        base <= -6'sd8;
                                        low <= -6'sd16;
                                        high <= -6'sd8;
                                        probe <= -6'sd12;
                                        common <= code_a - 6'd12;
                                        centre_phase <= 2'd2;
                                    end else begin
                                        fail <= 1'b1;
                                        fail_slice <= 3'd7;
                                        common <= code_a;
                                        state <= S_FINISH;
                                    end
                                2'd2:
                                    if (next_high - next_low > 6'sd1) begin
                                        low <= next_low;
                                        high <= next_high;
                                        probe <= next_middle;
                                        common <= code_a + 6'(next_middle);
                                    end else begin
                                        left_edge <= next_high;
                                        low <= base;
                                        high <= base + 6'sd8;
                                        probe <= base + 6'sd4;
                                        common <= code_a + 6'(base + 6'sd4);
                                        centre_phase <= 2'd3;
                                    end
                                default:
                                    if (next_high - next_low > 6'sd1) begin
                                        low <= next_low;
                                        high <= next_high;
                                        probe <= next_middle;
                                        common <= code_a + 6'(next_middle);
                                    end else begin
                                        common <= code_a + 6'(best_offset);
                                        state <= S_FINISH;
                                    end
                            endcase

                        // check: PRBS errors with retries
                        CMD_CHECK:
                            if (pass) state <= S_FINISH;
                            else if (tries >= check_retries) begin
                                fail <= 1'b1;
                                fail_slice <= {1'b0, worst};
                                state <= S_FINISH;
                            end else tries <= tries + 4'd1;

                        default: state <= S_FINISH;
                    endcase
                end

                S_SLICES: begin
                    turn <= turn + 2'd1;
                    if (active == CMD_OFFSET && !tracking) begin

                        // offset: successive approximation on sign and magnitude
                        if (sar_bit == 3'd5)
                            dac[turn] <= {~majority, 5'b10000};
                        else begin
                            if (dac[turn][5] == majority) dac[turn][sar_bit] <= 1'b0;
                            if (sar_bit != 3'd0) dac[turn][sar_bit - 3'd1] <= 1'b1;
                        end
                        if (turn == 2'd3) begin
                            if (sar_bit == 3'd0) tracking <= 1'b1;
                            else sar_bit <= sar_bit - 3'd1;
                            state <= S_MEASURE;
                        end
                    end else begin
                        if (!slice_done[turn]) begin
                            if (active == CMD_OFFSET) begin

                                // then track one code at a time to the first reversal
                                if (!first[turn] && majority != up[turn]) begin
                                    if (deviation > previous_deviation[turn]) dac[turn] <= previous_code[turn];
                                    slice_done[turn] <= 1'b1;
                                end else if (moves >= {4'd0, track_max}) begin
                                    slice_done[turn] <= 1'b1;
                                    slice_fail[turn] <= 1'b1;
                                end else begin
                                    first[turn] <= 1'b0;
                                    up[turn] <= majority;
                                    previous_code[turn] <= dac[turn];
                                    previous_deviation[turn] <= deviation;
                                    dac[turn] <= dac_raw(dac_clip(8'(dac_value(dac[turn])) +
                                                                  (majority ? 8'sd1 : -8'sd1)));
                                end
                            end else begin

                                // skew: each trim against its own vote until it reverses
                                if (!first[turn] && (vote == 0 || late != up[turn])) begin
                                    if (deviation > previous_deviation[turn]) trim[turn] <= previous_code[turn];
                                    slice_done[turn] <= 1'b1;
                                end else if (moves >= trim_max || (late && trim[turn] == 6'd0) ||
                                             (!late && trim[turn] == 6'd63)) begin
                                    slice_done[turn] <= 1'b1;
                                    slice_fail[turn] <= 1'b1;
                                end else begin
                                    first[turn] <= 1'b0;
                                    up[turn] <= late;
                                    previous_code[turn] <= trim[turn];
                                    previous_deviation[turn] <= deviation;
                                    trim[turn] <= late ? trim[turn] - 6'd1 : trim[turn] + 6'd1;
                                end
                            end
                        end
                        if (turn == 2'd3) begin
                            moves <= moves + 8'd1;
                            state <= S_NEXT;
                        end
                    end
                end

                S_NEXT:
                    if (!(&slice_done)) state <= S_MEASURE;
                    else if (|slice_fail) state <= S_FINISH;
                    else if (active == CMD_RECENTRE) state <= S_RECENTRE;
                    else begin

                        // keep the mean of the trims found on both slopes
                        if (active == CMD_TRIM_B)
                            for (int s = 0; s < 4; s++) trim[s] <= 6'(({1'b0, previous_trim[s]} + {1'b0, trim[s]}) >> 1);
                        state <= S_FINISH;
                    end

                // move the common phase toward the mean trim, trim again, and stop on a reversal
                S_RECENTRE:
                    if (settled) begin
                        if (!recentre_first && recentre_up != common_later) begin
                            if ({4'd0, sum_magnitude} > common_previous_magnitude) begin
                                common <= common_previous;
                                for (int s = 0; s < 4; s++) trim[s] <= previous_trim[s];
                            end
                            state <= S_FINISH;
                        end else if (!recentre_needed) state <= S_FINISH;
                        else if (common_moves >= {4'd0, centre_max}) begin
                            fail <= 1'b1;
                            fail_slice <= 3'd7;
                            state <= S_FINISH;
                        end else begin
                            recentre_first <= 1'b0;
                            common_previous <= common;
                            common_previous_magnitude <= {4'd0, sum_magnitude};
                            common_later <= recentre_up;
                            for (int s = 0; s < 4; s++) previous_trim[s] <= trim[s];
                            moves <= 8'd0;
                            common_moves <= common_moves + 8'd1;
                            common <= recentre_up ? common + 6'd1 : common - 6'd1;
                            slice_done <= 4'd0;
                            first <= 4'hF;
                            state <= S_MEASURE;
                        end
                    end

                // align: try each bit slip over a frame of eight words
                S_ALIGN_WAIT:
                    if (align_timer != 4'd0) align_timer <= align_timer - 4'd1;
                    else begin
                        align_timer <= 4'd8;
                        state <= S_ALIGN_LOOK;
                    end

                S_ALIGN_LOOK:
                    if (aligned_valid && aligned == MARKER) begin
                        marker_frame <= frame;
                        state <= S_FINISH;
                    end else if (aligned_valid && align_timer == 4'd1) begin
                        if (align_tries == 7'd63) begin
                            fail <= 1'b1;
                            fail_slice <= 3'd7;
                            state <= S_FINISH;
                        end else begin
                            align_tries <= align_tries + 7'd1;
                            slip <= slip + 5'd1;
                            align_timer <= 4'd2;
                            state <= S_ALIGN_WAIT;
                        end
                    end else if (aligned_valid) align_timer <= align_timer - 4'd1;

                S_FINISH:
                    if (settled) begin
                        if (|slice_fail) begin
                            fail <= 1'b1;
                            fail_slice <= {1'b0, failed_slice};
                        end
                        done <= 1'b1;
                        state <= S_DONE;
                    end

                default: state <= S_IDLE;
            endcase
        end

endmodule
