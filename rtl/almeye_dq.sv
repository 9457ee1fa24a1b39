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
    input  logic [1:0]   frame,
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
    output logic [1:0]   marker_frame,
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

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            previous_word <= 32'd0;
            aligned       <= 32'd0;
            aligned_valid <= 1'b0;
        end else begin
            if (fifo_valid) previous_word <= fifo_word;
            aligned       <= window[slip +: 32];
            aligned_valid <= fifo_valid;
        end

    // delay by whole words
    logic [31:0] delayed [0:3];
    logic [3:0]  delayed_valid;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 4; i++) delayed[i] <= 32'd0;
            delayed_valid <= 4'd0;
            word          <= 32'd0;
            word_valid    <= 1'b0;
        end else begin
            delayed[0] <= aligned;
            for (int i = 1; i < 4; i++) delayed[i] <= delayed[i - 1];
            delayed_valid <= {delayed_valid[2:0], aligned_valid};
            word          <= (word_delay == 2'd0) ? aligned : delayed[word_delay - 2'd1];
            word_valid    <= (word_delay == 2'd0) ? aligned_valid : delayed_valid[word_delay - 2'd1];
        end

    // check PRBS
    logic [31:0] bit_errors, checked;
    logic        checked_valid;
    almeye_prbs_check check (
        .clk(clk), .rst_n(rst_n), .prbs15(prbs15), .word(aligned), .valid(aligned_valid),
        .errors(bit_errors), .errors_valid(checked_valid)
    );
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) checked <= 32'd0;
        else        checked <= aligned;

    // Bit i of the aligned word was decided by slice (i + slip + 1) mod 4
    logic [3:0] group_ones [0:3];
    logic [3:0] group_errors [0:3];
    logic [3:0] slice_ones [0:3];
    logic [3:0] slice_errors [0:3];
    always @* begin
        for (int g = 0; g < 4; g++) begin
            group_ones[g]   = 4'd0;
            group_errors[g] = 4'd0;
            for (int j = 0; j < 8; j++) begin
                group_ones[g]   = group_ones[g] + {3'd0, checked[4 * j + g]};
                group_errors[g] = group_errors[g] + {3'd0, bit_errors[4 * j + g]};
            end
        end
        for (int s = 0; s < 4; s++) begin
            slice_ones[s]   = group_ones[2'(s - slip - 1)];
            slice_errors[s] = group_errors[2'(s - slip - 1)];
        end
    end

    // codes
    logic [5:0] common;
    logic [5:0] pi_now [0:3];
    logic [5:0] pi_target [0:3];
    logic [5:0] trim [0:3];
    logic [5:0] dac [0:3];
    logic       settled;

    always @* begin
        settled = 1'b1;
        for (int s = 0; s < 4; s++) begin
            pi_target[s] = common + 6'(16 * s);
            if (scan_en && scan_slice == 2'(s)) pi_target[s] = pi_target[s] + {scan_pi[4], scan_pi};
            if (pi_now[s] != pi_target[s]) settled = 1'b0;
        end
    end

    // Step every interpolator one Gray code a cycle, the short way round
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int s = 0; s < 4; s++) pi_now[s] <= 6'(16 * s);
            pi_gray <= {6'h28, 6'h30, 6'h18, 6'h00};
        end else begin
            for (int s = 0; s < 4; s++) begin
                if (pi_now[s] != pi_target[s])
                    pi_now[s] <= (6'(pi_target[s] - pi_now[s]) < 6'd32) ? pi_now[s] + 6'd1 : pi_now[s] - 6'd1;
                pi_gray[6 * s +: 6] <= pi_now[s] ^ (pi_now[s] >> 1);
            end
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
    logic [10:0] ones [0:3];
    logic [15:0] errors [0:3];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            measure_state <= M_IDLE;
            measure_done  <= 1'b0;
            measure_left  <= 16'd0;
            measure_timer <= 8'd0;
            for (int s = 0; s < 4; s++) begin
                ones[s]   <= 11'd0;
                errors[s] <= 16'd0;
            end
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
                        for (int s = 0; s < 4; s++) begin
                            ones[s]   <= 11'd0;
                            errors[s] <= 16'd0;
                        end
                        measure_left  <= measure_words;
                        measure_state <= M_COUNT;
                    end
                default:
                    if (measure_left == 16'd0) begin
                        measure_done  <= 1'b1;
                        measure_state <= M_IDLE;
                    end else if (checked_valid) begin
                        for (int s = 0; s < 4; s++) begin
                            ones[s] <= ones[s] + {7'd0, slice_ones[s]};
                            if (errors[s] < 16'hFFF0) errors[s] <= errors[s] + {12'd0, slice_errors[s]};
                            else                      errors[s] <= 16'hFFFF;
                        end
                        measure_left <= measure_left - 16'd1;
                    end
            endcase
        end

    always @*
        for (int s = 0; s < 4; s++) error_counts[16 * s +: 16] = errors[s];

    // figures of the last measurement
    logic [10:0] half;
    logic        invert;
    logic signed [11:0] vote [0:3];
    logic signed [13:0] vote_sum;
    logic [10:0] deviation [0:3];
    logic        any_error;
    logic [12:0] vote_magnitude;

    always @* begin
        half     = {measure_words[8:0], 2'b00};
        vote_sum = 14'sd0;
        any_error = 1'b0;
        for (int s = 0; s < 4; s++) begin
            // a slice votes late when it decides the slope it assumes
            if (RISING[s] ^ invert) vote[s] = $signed({1'b0, ones[s]}) - $signed({1'b0, half});
            else                    vote[s] = $signed({1'b0, half}) - $signed({1'b0, ones[s]});
            vote_sum  = vote_sum + 14'(vote[s]);
            deviation[s] = (ones[s] > half) ? ones[s] - half : half - ones[s];
            any_error = any_error | (errors[s] != 16'd0);
        end
        vote_magnitude = vote_sum[13] ? 13'(-vote_sum) : 13'(vote_sum);
    end

    // loop state
    localparam logic [3:0] S_IDLE = 4'd0, S_MEASURE = 4'd1, S_WAIT = 4'd2, S_EVALUATE = 4'd3, S_NEXT = 4'd4,
                           S_FINISH = 4'd5, S_RECENTRE = 4'd6, S_ALIGN_WAIT = 4'd7, S_ALIGN_LOOK = 4'd8,
                           S_DONE = 4'd9;
    logic [3:0]  state;
    logic [3:0]  active;
    logic [2:0]  sar_bit;
    logic        tracking;
    logic [3:0]  slice_done, slice_fail, first, up;
    logic [7:0]  moves [0:3];
    logic [5:0]  previous_code [0:3];
    logic [10:0] previous_deviation [0:3];
    logic [7:0]  common_moves;
    logic        common_later, common_first;
    logic [5:0]  common_previous, code_a;
    logic [12:0] common_previous_magnitude;
    logic [1:0]  centre_phase;
    logic signed [5:0] low, high, base, probe, left_edge;
    logic [6:0]  align_tries;
    logic [2:0]  align_timer;
    logic [3:0]  tries;
    logic [5:0]  trim_a [0:3];
    logic [5:0]  previous_trim [0:3];
    logic [5:0]  previous_common;
    logic [8:0]  previous_sum;
    logic        previous_up, recentre_first;

    // figures the loops decide on
    logic [3:0]  majority;
    logic [3:0]  late;
    logic [10:0] vote_magnitude_slice [0:3];
    logic        common_late, pass;
    logic [5:0]  common_best, common_middle;
    logic signed [5:0] next_low, next_high, next_middle, best_offset;
    logic signed [8:0] trim_sum;
    logic        recentre_up, recentre_needed;
    logic [8:0]  sum_magnitude;
    logic [1:0]  worst, failed_slice;
    logic [15:0] worst_count;

    always @* begin
        for (int s = 0; s < 4; s++) begin
            majority[s] = ones[s] > half;
            late[s] = vote[s] > 0;
            vote_magnitude_slice[s] = vote[s][11] ? 11'(-vote[s]) : 11'(vote[s]);
        end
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
            measure_words <= 16'd16;
            invert <= 1'b0;
            common <= 6'd0;
            for (int s = 0; s < 4; s++) begin
                trim[s] <= 6'd32;
                dac[s] <= 6'd0;
                moves[s] <= 8'd0;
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
            marker_frame <= 2'd0;
            align_tries <= 7'd0;
            align_timer <= 3'd0;
            tries <= 4'd0;
            for (int s = 0; s < 4; s++) begin
                trim_a[s] <= 6'd32;
                previous_trim[s] <= 6'd32;
            end
            previous_common <= 6'd0;
            previous_sum <= 9'd0;
            previous_up <= 1'b0;
            recentre_first <= 1'b0;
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
                        for (int s = 0; s < 4; s++) moves[s] <= 8'd0;
                        common_moves <= 8'd0;
                        common_first <= 1'b1;
                        tries <= 4'd0;
                        state <= S_MEASURE;
                        case (command)
                            CMD_OFFSET: begin
                                measure_words <= {8'd0, count_words};
                                sar_bit <= 3'd5;
                                tracking <= 1'b0;
                                for (int s = 0; s < 4; s++) dac[s] <= 6'd0;
                            end
                            CMD_COARSE_A, CMD_COARSE_B: begin
                                measure_words <= {8'd0, vote_words};
                                invert <= (command == CMD_COARSE_B);
                            end
                            CMD_TRIM: begin
                                measure_words <= {8'd0, vote_words};
                                invert <= 1'b0;
                            end
                            CMD_TRIM_B: begin
                                measure_words <= {8'd0, vote_words};
                                invert <= 1'b1;
                                for (int s = 0; s < 4; s++) trim_a[s] <= trim[s];
                            end
                            CMD_RECENTRE: begin
                                measure_words <= {8'd0, vote_words};
                                invert <= 1'b0;
                                recentre_first <= 1'b1;
                                state <= S_RECENTRE;
                            end
                            CMD_CENTRE: begin
                                measure_words <= {8'd0, count_words};
                                centre_phase <= 2'd0;
                                code_a <= common;
                                probe <= 6'sd8;
                                common <= common + 6'd8;
                            end
                            CMD_ALIGN: begin
                                slip <= 5'd0;
                                align_tries <= 7'd0;
                                align_timer <= 3'd2;
                                state <= S_ALIGN_WAIT;
                            end
                            CMD_CHECK: measure_words <= check_words;
                            CMD_SCAN: measure_words <= {8'd0, count_words};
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

                        // offset: successive approximation on sign and magnitude
                        CMD_OFFSET:
                            if (!tracking) begin
                                for (int s = 0; s < 4; s++)
                                    if (sar_bit == 3'd5)
                                        dac[s] <= {~majority[s], 5'b10000};
                                    else begin
                                        if (dac[s][5] == majority[s]) dac[s][sar_bit] <= 1'b0;
                                        if (sar_bit != 3'd0) dac[s][sar_bit - 3'd1] <= 1'b1;
                                    end
                                if (sar_bit == 3'd0) tracking <= 1'b1;
                                else sar_bit <= sar_bit - 3'd1;
                            end else begin

                                // then track one code at a time to the first reversal
                                for (int s = 0; s < 4; s++)
                                    if (!slice_done[s]) begin
                                        if (!first[s] && majority[s] != up[s]) begin
                                            if (deviation[s] > previous_deviation[s]) dac[s] <= previous_code[s];
                                            slice_done[s] <= 1'b1;
                                        end else if (moves[s] >= {4'd0, track_max}) begin
                                            slice_done[s] <= 1'b1;
                                            slice_fail[s] <= 1'b1;
                                        end else begin
                                            first[s] <= 1'b0;
                                            up[s] <= majority[s];
                                            previous_code[s] <= dac[s];
                                            previous_deviation[s] <= deviation[s];
                                            moves[s] <= moves[s] + 8'd1;
                                            dac[s] <= dac_raw(dac_clip(8'(dac_value(dac[s])) +
                                                                       (majority[s] ? 8'sd1 : -8'sd1)));
                                        end
                                    end
                                state <= S_NEXT;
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

                        // skew: each trim against its own vote until it reverses
                        CMD_TRIM, CMD_TRIM_B, CMD_RECENTRE: begin
                            for (int s = 0; s < 4; s++)
                                if (!slice_done[s]) begin
                                    if (!first[s] && (vote[s] == 0 || late[s] != up[s])) begin
                                        if (vote_magnitude_slice[s] > previous_deviation[s])
                                            trim[s] <= previous_code[s];
                                        slice_done[s] <= 1'b1;
                                    end else if (moves[s] >= trim_max || (late[s] && trim[s] == 6'd0) ||
                                                 (!late[s] && trim[s] == 6'd63)) begin
                                        slice_done[s] <= 1'b1;
                                        slice_fail[s] <= 1'b1;
                                    end else begin
                                        first[s] <= 1'b0;
                                        up[s] <= late[s];
                                        previous_code[s] <= trim[s];
                                        previous_deviation[s] <= vote_magnitude_slice[s];
                                        moves[s] <= moves[s] + 8'd1;
                                        trim[s] <= late[s] ? trim[s] - 6'd1 : trim[s] + 6'd1;
                                    end
                                end
                            state <= S_NEXT;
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

                S_NEXT:
                    if (!(&slice_done)) state <= S_MEASURE;
                    else if (|slice_fail) state <= S_FINISH;
                    else if (active == CMD_RECENTRE) state <= S_RECENTRE;
                    else begin

                        // keep the mean of the trims found on both slopes
                        if (active == CMD_TRIM_B)
                            for (int s = 0; s < 4; s++) trim[s] <= 6'(({1'b0, trim_a[s]} + {1'b0, trim[s]}) >> 1);
                        state <= S_FINISH;
                    end

                // move the common phase toward the mean trim, trim again, and stop on a reversal
                S_RECENTRE:
                    if (settled) begin
                        if (!recentre_first && recentre_up != previous_up) begin
                            if (sum_magnitude > previous_sum) begin
                                common <= previous_common;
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
                            previous_common <= common;
                            previous_sum <= sum_magnitude;
                            previous_up <= recentre_up;
                            for (int s = 0; s < 4; s++) begin
                                previous_trim[s] <= trim[s];
                                moves[s] <= 8'd0;
                            end
                            common_moves <= common_moves + 8'd1;
                            common <= recentre_up ? common + 6'd1 : common - 6'd1;
                            slice_done <= 4'd0;
                            first <= 4'hF;
                            state <= S_MEASURE;
                        end
                    end

                // align: try each bit slip over a frame
                S_ALIGN_WAIT:
                    if (align_timer != 3'd0) align_timer <= align_timer - 3'd1;
                    else begin
                        align_timer <= 3'd4;
                        state <= S_ALIGN_LOOK;
                    end

                S_ALIGN_LOOK:
                    if (aligned_valid && aligned == MARKER) begin
                        marker_frame <= frame;
                        state <= S_FINISH;
                    end else if (aligned_valid && align_timer == 3'd1) begin
                        if (align_tries == 7'd63) begin
                            fail <= 1'b1;
                            fail_slice <= 3'd7;
                            state <= S_FINISH;
                        end else begin
                            align_tries <= align_tries + 7'd1;
                            slip <= slip + 5'd1;
                            align_timer <= 3'd2;
                            state <= S_ALIGN_WAIT;
                        end
                    end else if (aligned_valid) align_timer <= align_timer - 3'd1;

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
