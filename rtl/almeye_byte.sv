// Byte logic of eight DQ

module almeye_byte (
    input  logic         clk_core,
    input  logic         rst_n,

    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [11:0]  paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    input  logic [7:0]   rx_clk,
    input  logic [63:0]  rx_data,
    input  logic         tx_clk,
    output logic [63:0]  tx_data,

    output logic [191:0] pi_gray,
    output logic [191:0] trim_code,
    output logic [191:0] dac_code,
    output logic [31:0]  drv_code,
    output logic [7:0]   odt_en,
    output logic [7:0]   cal_en,
    output logic [7:0]   tx_en,
    output logic [7:0]   rx_rst,
    output logic [7:0]   tx_rst,

    output logic [2:0]   pattern_sel,
    output logic         pattern_req,
    input  logic         pattern_ack,

    output logic [255:0] rd_word,
    output logic         rd_valid,
    input  logic [255:0] wr_word,
    output logic         train_done,
    output logic         train_flag
);

    localparam logic [2:0] HIZ = 3'd0, CLK1010 = 3'd1, CLK0101 = 3'd2, PRBS7 = 3'd3, MARKER = 3'd5;
    localparam logic [3:0] FLAG_OFFSET = 4'd1, FLAG_COARSE = 4'd2, FLAG_SKEW = 4'd3, FLAG_CENTRE = 4'd4,
                           FLAG_ALIGN = 4'd5, FLAG_CHECK = 4'd6, FLAG_PATTERN = 4'd7;

    // clk_core stands still during the outside reset, so the core resets asynchronously
    logic [1:0] reset_sync;
    always_ff @(posedge clk_core or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    wire core_rst_n = reset_sync[1];

    // registers
    logic        auto_start, write_prbs, prbs15, write_mode, start_pulse;
    logic [7:0]  settle, count_words, vote_words, coarse_max, trim_max;
    logic [9:0]  cal_settle;
    logic [3:0]  track_max, centre_max, check_retries, drive;
    logic [4:0]  trim_per_pi;
    logic [15:0] pattern_timeout, step_timeout, check_words;
    logic        scan_start;
    logic [2:0]  scan_dq;
    logic [1:0]  scan_slice;
    logic [4:0]  scan_pi, scan_dac;
    logic [16:0] scan_result;
    logic [31:0] train_time;
    logic [3:0]  flag_step, flag_dq;
    logic [2:0]  flag_slice;
    logic [3:0]  step_now;
    logic        busy;

    wire write_access = psel && penable && pwrite;

    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) begin
            auto_start      <= 1'b1;
            write_prbs      <= 1'b0;
            prbs15          <= 1'b0;
            write_mode      <= 1'b0;
            start_pulse     <= 1'b0;
            settle          <= 8'd16;
            count_words     <= 8'd16;
            vote_words      <= 8'd4;
            cal_settle      <= 10'd100;
            track_max       <= 4'd8;
            coarse_max      <= 8'd80;
            trim_max        <= 8'd40;
            trim_per_pi     <= 5'd11;
            centre_max      <= 4'd8;
            pattern_timeout <= 16'd512;
            step_timeout    <= 16'd8192;
            check_words     <= 16'd256;
            check_retries   <= 4'd2;
            drive           <= 4'd10;
            scan_start      <= 1'b0;
            scan_dq         <= 3'd0;
            scan_slice      <= 2'd0;
            scan_pi         <= 5'd0;
            scan_dac        <= 5'd0;
        end else begin
            start_pulse <= 1'b0;
            scan_start  <= 1'b0;
            if (write_access)
                case (paddr)
                    12'h000: begin
                        start_pulse <= pwdata[0];
                        auto_start  <= pwdata[1];
                        write_prbs  <= pwdata[2];
                        prbs15      <= pwdata[3];
                        write_mode  <= pwdata[4];
                    end
                    12'h00C: {vote_words, count_words, settle} <= pwdata[23:0];
                    12'h010: begin
                        cal_settle <= pwdata[9:0];
                        track_max  <= pwdata[19:16];
                    end
                    12'h014: begin
                        coarse_max  <= pwdata[7:0];
                        trim_max    <= pwdata[15:8];
                        trim_per_pi <= pwdata[20:16];
                        centre_max  <= pwdata[27:24];
                    end
                    12'h018: {step_timeout, pattern_timeout} <= pwdata;
                    12'h01C: begin
                        check_words   <= pwdata[15:0];
                        check_retries <= pwdata[19:16];
                    end
                    12'h020: drive <= pwdata[3:0];
                    12'h024: begin
                        scan_start <= pwdata[0];
                        scan_dq    <= pwdata[3:1];
                        scan_slice <= pwdata[5:4];
                        scan_pi    <= pwdata[12:8];
                        scan_dac   <= pwdata[20:16];
                    end
                    default: ;
                endcase
        end

    // eight DQ
    logic [3:0]   command;
    logic [7:0]   go;
    logic [7:0]   dq_done, dq_fail;
    logic [2:0]   dq_fail_slice [0:7];
    logic [2:0]   frame;
    logic [1:0]   word_delay [0:7];
    logic [2:0]   marker_frame [0:7];
    logic [4:0]   slip [0:7];
    logic [7:0]   scan_en;
    logic [191:0] pi_code;
    logic [511:0] error_counts;
    logic [7:0]   word_valid, fifo_error;
    logic         rx_reset;

    for (genvar d = 0; d < 8; d++) begin : dq
        almeye_dq lane (
            .clk(clk_core), .rst_n(core_rst_n), .rx_clk(rx_clk[d]), .rx_rst(rx_reset),
            .rx_data(rx_data[8 * d +: 8]),
            .command(command), .go(go[d]), .done(dq_done[d]), .fail(dq_fail[d]), .fail_slice(dq_fail_slice[d]),
            .settle(settle), .count_words(count_words), .vote_words(vote_words), .track_max(track_max),
            .coarse_max(coarse_max), .trim_max(trim_max), .trim_per_pi(trim_per_pi), .centre_max(centre_max),
            .check_words(check_words), .check_retries(check_retries), .prbs15(prbs15 && !busy),
            .frame(frame), .word_delay(word_delay[d]),
            .scan_en(scan_en[d]), .scan_slice(scan_slice), .scan_pi(scan_pi), .scan_dac(scan_dac),
            .pi_gray(pi_gray[24 * d +: 24]), .pi_code(pi_code[24 * d +: 24]),
            .trim_code(trim_code[24 * d +: 24]), .dac_code(dac_code[24 * d +: 24]),
            .error_counts(error_counts[64 * d +: 64]), .slip(slip[d]), .marker_frame(marker_frame[d]),
            .word(rd_word[32 * d +: 32]), .word_valid(word_valid[d]), .fifo_error(fifo_error[d])
        );
    end

    // frame counter of the byte
    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) frame <= 3'd0;
        else             frame <= frame + 3'd1;

    // Delay every DQ to the latest marker, taken the short way round the eight-word frame. A spread of four words
    // or more could be read either way round the frame, so it ends training with flag ALIGN.
    logic [2:0] latest, latest_spread, spread;
    logic [1:0] delay_needed [0:7];
    logic       spread_too_wide;
    always @* begin
        latest = 3'd0;
        latest_spread = 3'd7;
        for (int w = 0; w < 8; w++) begin
            spread = 3'd0;
            for (int d = 0; d < 8; d++)
                if (3'(w - marker_frame[d]) > spread) spread = 3'(w - marker_frame[d]);
            if (spread < latest_spread) begin
                latest = 3'(w);
                latest_spread = spread;
            end
        end
        spread_too_wide = latest_spread[2];
        for (int d = 0; d < 8; d++) delay_needed[d] = 2'(latest - marker_frame[d]);
    end

    // pattern acknowledgement from the DRAM
    logic [1:0] ack_sync;
    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) ack_sync <= 2'b00;
        else             ack_sync <= {ack_sync[0], pattern_ack};
    wire ack = ack_sync[1];

    // first failing DQ
    logic [2:0] failed_dq;
    always @* begin
        failed_dq = 3'd0;
        for (int d = 7; d >= 0; d--)
            if (dq_fail[d]) failed_dq = 3'(d);
    end

    // sequencer
    localparam logic [3:0] T_IDLE = 4'd0, T_DROP = 4'd1, T_RAISE = 4'd2, T_PREPARE = 4'd3, T_GO = 4'd4,
                           T_WAIT = 4'd5, T_DONE = 4'd6, T_FLAG = 4'd7, T_SCAN = 4'd8, T_SCAN_WAIT = 4'd9;
    localparam logic [3:0] ST_OFFSET = 4'd1, ST_COARSE_A = 4'd2, ST_COARSE_B = 4'd3, ST_TRIM = 4'd4,
                           ST_RECENTRE = 4'd5, ST_TRIM_B = 4'd6, ST_CENTRE = 4'd7, ST_ALIGN = 4'd8,
                           ST_CHECK = 4'd9, ST_END = 4'd10;
    logic [3:0]  train_state, stage;
    logic [15:0] timer, step_timer;
    logic        trained_once;
    logic [2:0]  pattern_now;
    logic [2:0]  stage_pattern;
    logic [3:0]  stage_step, stage_command;

    always @* begin
        case (stage)
            ST_OFFSET:                        begin stage_pattern = HIZ;     stage_step = FLAG_OFFSET; end
            ST_COARSE_A:                      begin stage_pattern = CLK1010; stage_step = FLAG_COARSE; end
            ST_COARSE_B:                      begin stage_pattern = CLK0101; stage_step = FLAG_COARSE; end
            ST_TRIM, ST_RECENTRE:             begin stage_pattern = CLK1010; stage_step = FLAG_SKEW; end
            ST_TRIM_B:                        begin stage_pattern = CLK0101; stage_step = FLAG_SKEW; end
            ST_CENTRE:                        begin stage_pattern = PRBS7;   stage_step = FLAG_CENTRE; end
            ST_ALIGN:                         begin stage_pattern = MARKER;  stage_step = FLAG_ALIGN; end
            ST_CHECK:                         begin stage_pattern = PRBS7;   stage_step = FLAG_CHECK; end
            default:                          begin stage_pattern = HIZ;     stage_step = FLAG_CHECK; end
        endcase
        case (stage)
            ST_OFFSET:     stage_command = 4'd1;
            ST_COARSE_A:   stage_command = 4'd2;
            ST_COARSE_B:   stage_command = 4'd3;
            ST_TRIM:       stage_command = 4'd4;
            ST_RECENTRE:   stage_command = 4'd5;
            ST_TRIM_B:     stage_command = 4'd10;
            ST_CENTRE:     stage_command = 4'd6;
            ST_ALIGN:      stage_command = 4'd7;
            ST_CHECK:      stage_command = 4'd8;
            default:       stage_command = 4'd0;
        endcase
    end

    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) begin
            train_state <= T_IDLE;
            stage <= 4'd0;
            timer <= 16'd0;
            step_timer <= 16'd0;
            trained_once <= 1'b0;
            pattern_sel <= HIZ;
            pattern_req <= 1'b0;
            pattern_now <= HIZ;
            command <= 4'd0;
            go <= 8'd0;
            busy <= 1'b0;
            train_done <= 1'b0;
            train_flag <= 1'b0;
            flag_step <= 4'd0;
            flag_dq <= 4'd0;
            flag_slice <= 3'd0;
            step_now <= 4'd0;
            train_time <= 32'd0;
            rx_reset <= 1'b1;
            cal_en <= 8'd0;
            odt_en <= 8'd0;
            for (int d = 0; d < 8; d++) word_delay[d] <= 2'd0;
            scan_en <= 8'd0;
            scan_result <= 17'd0;
        end else begin
            go <= 8'd0;
            if (busy) train_time <= train_time + 32'd1;
            timer <= timer + 16'd1;

            // every step has its own time-out
            if (busy && train_state != T_FLAG && train_state != T_DONE) begin
                step_timer <= step_timer + 16'd1;
                if (step_timer >= step_timeout) begin
                    flag_step <= stage_step;
                    flag_dq <= 4'd15;
                    flag_slice <= 3'd7;
                    train_state <= T_FLAG;
                end
            end

            case (train_state)
                T_IDLE:
                    if ((auto_start && !trained_once) || start_pulse) begin
                        trained_once <= 1'b1;
                        busy <= 1'b1;
                        train_done <= 1'b0;
                        train_flag <= 1'b0;
                        flag_step <= 4'd0;
                        flag_dq <= 4'd0;
                        flag_slice <= 3'd0;
                        train_time <= 32'd0;
                        step_timer <= 16'd0;
                        stage <= ST_OFFSET;
                        step_now <= FLAG_OFFSET;
                        for (int d = 0; d < 8; d++) word_delay[d] <= 2'd0;
                        timer <= 16'd0;
                        train_state <= pattern_req ? T_DROP : T_RAISE;
                    end else if (scan_start && !busy) begin
                        scan_en <= 8'd1 << scan_dq;
                        command <= 4'd9;
                        go <= 8'd1 << scan_dq;
                        scan_result <= 17'd0;
                        train_state <= T_SCAN;
                    end

                // four-phase handshake with the DRAM
                T_DROP: begin
                    pattern_req <= 1'b0;
                    if (!ack && !pattern_req) begin
                        timer <= 16'd0;
                        train_state <= T_RAISE;
                    end else if (timer >= pattern_timeout) begin
                        flag_step <= FLAG_PATTERN;
                        flag_dq <= 4'd15;
                        flag_slice <= 3'd7;
                        train_state <= T_FLAG;
                    end
                end

                T_RAISE: begin
                    pattern_sel <= stage_pattern;
                    pattern_req <= 1'b1;
                    if (ack && pattern_req) begin
                        pattern_now <= stage_pattern;
                        timer <= 16'd0;
                        train_state <= (stage == ST_END) ? T_DONE : T_PREPARE;
                    end else if (timer >= pattern_timeout) begin
                        flag_step <= FLAG_PATTERN;
                        flag_dq <= 4'd15;
                        flag_slice <= 3'd7;
                        train_state <= T_FLAG;
                    end
                end

                // line mode of the step
                T_PREPARE:
                    if (stage == ST_OFFSET) begin
                        cal_en <= 8'hFF;
                        odt_en <= 8'h00;
                        rx_reset <= 1'b0;
                        if (timer >= {6'd0, cal_settle}) train_state <= T_GO;
                    end else begin
                        cal_en <= 8'h00;
                        odt_en <= 8'hFF;
                        train_state <= T_GO;
                    end

                T_GO: begin
                    command <= stage_command;
                    go <= 8'hFF;
                    train_state <= T_WAIT;
                end

                T_WAIT:
                    if (&dq_done && go == 8'd0) begin
                        if (|dq_fail) begin
                            flag_step <= stage_step;
                            flag_dq <= {1'b0, failed_dq};
                            flag_slice <= dq_fail_slice[failed_dq];
                            train_state <= T_FLAG;
                        end else if (stage == ST_ALIGN && spread_too_wide) begin
                            flag_step <= FLAG_ALIGN;
                            flag_dq <= 4'd15;
                            flag_slice <= 3'd7;
                            train_state <= T_FLAG;
                        end else begin
                            if (stage == ST_ALIGN)
                                for (int d = 0; d < 8; d++) word_delay[d] <= delay_needed[d];
                            stage <= stage + 4'd1;
                            step_now <= (stage == ST_CHECK) ? 4'd0 : stage_step_of(stage + 4'd1);
                            if (stage_step_of(stage + 4'd1) != stage_step) step_timer <= 16'd0;
                            timer <= 16'd0;
                            if (pattern_of(stage + 4'd1) == pattern_now) train_state <= T_PREPARE;
                            else train_state <= T_DROP;
                        end
                    end

                T_DONE: begin
                    busy <= 1'b0;
                    train_done <= 1'b1;
                    train_state <= T_IDLE;
                end

                T_FLAG: begin
                    busy <= 1'b0;
                    train_flag <= 1'b1;
                    train_state <= T_IDLE;
                end

                // eye scan of one slice, then its codes walk back
                T_SCAN:
                    train_state <= T_SCAN_WAIT;

                T_SCAN_WAIT:
                    if (dq_done[scan_dq]) begin
                        scan_result <= {1'b1, error_counts[64 * scan_dq + 16 * scan_slice +: 16]};
                        scan_en <= 8'd0;
                        train_state <= T_IDLE;
                    end

                default: train_state <= T_IDLE;
            endcase
        end

    function automatic logic [3:0] stage_step_of(input logic [3:0] s);
        case (s)
            ST_OFFSET: stage_step_of = FLAG_OFFSET;
            ST_COARSE_A, ST_COARSE_B: stage_step_of = FLAG_COARSE;
            ST_TRIM, ST_RECENTRE, ST_TRIM_B: stage_step_of = FLAG_SKEW;
            ST_CENTRE: stage_step_of = FLAG_CENTRE;
            ST_ALIGN: stage_step_of = FLAG_ALIGN;
            default: stage_step_of = FLAG_CHECK;
        endcase
    endfunction

    function automatic logic [2:0] pattern_of(input logic [3:0] s);
        case (s)
            ST_COARSE_A, ST_TRIM, ST_RECENTRE: pattern_of = CLK1010;
            ST_COARSE_B, ST_TRIM_B: pattern_of = CLK0101;
            ST_CENTRE, ST_CHECK: pattern_of = PRBS7;
            ST_ALIGN: pattern_of = MARKER;
            default: pattern_of = HIZ;
        endcase
    endfunction

    // per DQ outputs
    always @* begin
        rx_rst = {8{rx_reset}};
        drv_code = {8{drive}};
        tx_en = {8{write_mode}};
        rd_valid = train_done && (&word_valid);
    end

    // tx_rst leaves two core cycles after the core reset and holds only the write retiming
    logic [1:0] tx_release;
    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) tx_release <= 2'b00;
        else             tx_release <= {tx_release[0], 1'b1};
    assign tx_rst = {8{~tx_release[1]}};

    // write words
    logic [31:0]  generated;
    logic [255:0] write_word;
    almeye_prbs_gen generator (.clk(clk_core), .rst_n(core_rst_n), .prbs15(prbs15), .word(generated));

    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) write_word <= 256'd0;
        else             write_word <= write_prbs ? {8{generated}} : wr_word;

    for (genvar d = 0; d < 8; d++) begin : write
        almeye_tx_word lane (
            .clk(clk_core), .rst_n(core_rst_n), .word(write_word[32 * d +: 32]),
            .tx_clk(tx_clk), .tx_rst(tx_rst[d]), .tx_data(tx_data[8 * d +: 8])
        );
    end

    // register reads
    logic [4:0]  slot;
    assign slot = paddr[6:2];
    always @* begin
        pready = 1'b1;
        prdata = 32'd0;
        pslverr = 1'b0;
        if (paddr[11:8] == 4'h1 && paddr[7] == 1'b0)
            prdata = {10'd0, dac_code[6 * slot +: 6], 2'd0, trim_code[6 * slot +: 6], 2'd0, pi_code[6 * slot +: 6]};
        else if (paddr[11:8] == 4'h2 && paddr[7] == 1'b0)
            prdata = {16'd0, error_counts[16 * slot +: 16]};
        else if (paddr[11:5] == 7'b0011000)
            prdata = {17'd0, marker_frame[paddr[4:2]], 2'd0, word_delay[paddr[4:2]], 3'd0, slip[paddr[4:2]]};
        else
            case (paddr)
                12'h000: prdata = {27'd0, write_mode, prbs15, write_prbs, auto_start, 1'b0};
                12'h004: prdata = {16'd0, fifo_error, step_now, 1'b0, train_flag, train_done, busy};
                12'h008: prdata = {21'd0, flag_slice, flag_dq, flag_step};
                12'h00C: prdata = {8'd0, vote_words, count_words, settle};
                12'h010: prdata = {12'd0, track_max, 6'd0, cal_settle};
                12'h014: prdata = {4'd0, centre_max, 3'd0, trim_per_pi, trim_max, coarse_max};
                12'h018: prdata = {step_timeout, pattern_timeout};
                12'h01C: prdata = {12'd0, check_retries, check_words};
                12'h020: prdata = {28'd0, drive};
                12'h024: prdata = {11'd0, scan_dac, 3'd0, scan_pi, 2'd0, scan_slice, scan_dq, 1'b0};
                12'h028: prdata = {15'd0, scan_result};
                12'h030: prdata = train_time;
                default: pslverr = psel && penable;
            endcase
    end

endmodule
