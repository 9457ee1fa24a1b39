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

    localparam logic [1:0] LINE_OFF = 2'd0, LINE_CAL = 2'd1, LINE_READ = 2'd2, LINE_WRITE = 2'd3;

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

    // A scan point may move a slice by at most 8 PI codes, the range that the retiming margins cover
    wire write_access = psel && penable && pwrite;
    logic busy, scan_active;
    wire scan_refused = write_access && paddr == 12'h024 &&
                        ($signed(pwdata[12:8]) > 5'sd8 || $signed(pwdata[12:8]) < -5'sd8 || busy || scan_active);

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
                    12'h024:
                        if (!scan_refused) begin
                            scan_start <= pwdata[0];
                            scan_dq    <= pwdata[3:1];
                            scan_slice <= pwdata[5:4];
                            scan_pi    <= pwdata[12:8];
                            scan_dac   <= pwdata[20:16];
                        end
                    default: ;
                endcase
        end

    // pattern acknowledgement from the DRAM
    logic [1:0] ack_sync;
    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) ack_sync <= 2'b00;
        else             ack_sync <= {ack_sync[0], pattern_ack};

    // training and the evaluation engine of the byte
    logic [383:0] counts;
    logic [7:0]   marker_seen, word_valid, fifo_error, scan_here;
    logic [47:0]  common, common_now;
    logic [15:0]  word_phase, word_delay;
    logic [23:0]  bit_slip, marker_word;
    logic         count_errors, count_clear, count_enable;
    logic signed [4:0] scan_offset;
    logic [4:0]   scan_index;
    logic         odt_on, cal_on, tx_on;
    logic         rx_reset, trained;
    logic [1:0]   line_mode;
    logic [3:0]   flag_step, flag_dq, step_now;
    logic [2:0]   flag_slice;
    logic [15:0]  train_time;
    logic [16:0]  scan_result;

    almeye_train train (
        .clk(clk_core), .rst_n(core_rst_n),
        .start(start_pulse), .auto_start(auto_start), .cal_on(cal_on), .prbs15(prbs15), .settle(settle), .count_words(count_words),
        .vote_words(vote_words), .cal_settle(cal_settle), .track_max(track_max), .coarse_max(coarse_max),
        .trim_max(trim_max), .trim_per_pi(trim_per_pi), .centre_max(centre_max), .pattern_timeout(pattern_timeout),
        .step_timeout(step_timeout), .check_words(check_words), .check_retries(check_retries),
        .scan_start(scan_start), .scan_dq(scan_dq), .scan_slice(scan_slice), .scan_pi(scan_pi), .scan_dac(scan_dac),
        .pattern_sel(pattern_sel), .pattern_req(pattern_req), .ack(ack_sync[1]),
        .counts(counts), .marker_seen(marker_seen), .common_now(common_now),
        .common(common), .dac_code(dac_code), .trim_code(trim_code), .word_phase(word_phase), .bit_slip(bit_slip),
        .word_delay(word_delay), .marker_word(marker_word), .count_errors(count_errors), .count_clear(count_clear),
        .count_enable(count_enable), .scan_here(scan_here), .scan_index(scan_index), .scan_offset(scan_offset),
        .rx_reset(rx_reset), .line_mode(line_mode), .busy(busy), .trained(trained), .train_done(train_done),
        .train_flag(train_flag), .flag_step(flag_step), .flag_dq(flag_dq), .flag_slice(flag_slice),
        .step_now(step_now), .train_time(train_time), .scan_active(scan_active), .scan_result(scan_result)
    );

    // eight receive paths
    for (genvar d = 0; d < 8; d++) begin : dq
        almeye_dq lane (
            .clk(clk_core), .rst_n(core_rst_n), .rx_clk(rx_clk[d]), .rx_rst(rx_reset), .rx_data(rx_data[8 * d +: 8]),
            .prbs15(prbs15 && !busy), .count_errors(count_errors), .count_clear(count_clear),
            .count_enable(count_enable), .word_phase(word_phase[2 * d +: 2]), .bit_slip(bit_slip[3 * d +: 3]),
            .word_delay(word_delay[2 * d +: 2]), .common(common[6 * d +: 6]), .scan_here(scan_here[d]),
            .scan_slice(scan_index[1:0]), .scan_offset(scan_offset), .pi_gray(pi_gray[24 * d +: 24]),
            .common_now(common_now[6 * d +: 6]), .counts(counts[48 * d +: 48]), .marker_seen(marker_seen[d]),
            .word(rd_word[32 * d +: 32]), .word_valid(word_valid[d]), .fifo_error(fifo_error[d])
        );
    end

    // One mode state drives the three enables, one flip-flop each, so no decode can glitch. Every change between
    // two modes passes through OFF for a core cycle, so the driver never runs into the termination or the cal switch.
    // The mode goes to OFF on the cycle that starts training, so no enable of the old mode stays on while busy.
    logic [1:0] mode_wanted;
    // An eye-scan point reads the line the DRAM drives, so it runs in read mode
    wire start_request = start_pulse || (auto_start && !trained);
    always @*
        if (start_request)    mode_wanted = LINE_OFF;
        else if (busy)        mode_wanted = line_mode;
        else if (scan_active) mode_wanted = LINE_READ;
        else if (!trained)    mode_wanted = LINE_OFF;
        else                  mode_wanted = write_mode ? LINE_WRITE : LINE_READ;

    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) begin
            odt_on <= 1'b0;
            cal_on <= 1'b0;
            tx_on  <= 1'b0;
        end else if ((odt_on && mode_wanted != LINE_READ) || (cal_on && mode_wanted != LINE_CAL) ||
                     (tx_on && mode_wanted != LINE_WRITE)) begin
            odt_on <= 1'b0;
            cal_on <= 1'b0;
            tx_on  <= 1'b0;
        end else begin
            odt_on <= mode_wanted == LINE_READ;
            cal_on <= mode_wanted == LINE_CAL;
            tx_on  <= mode_wanted == LINE_WRITE;
        end

    always @* begin
        odt_en = {8{odt_on}};
        cal_en = {8{cal_on}};
        tx_en = {8{tx_on}};
        rx_rst = {8{rx_reset}};
        drv_code = {8{drive}};
        rd_valid = train_done && (&word_valid) && !scan_active;
    end

    // tx_rst leaves two core cycles after the core reset and holds only the write retiming
    logic       core_release;
    logic [3:0] tx_release;
    always_ff @(posedge clk_core or negedge core_rst_n)
        if (!core_rst_n) core_release <= 1'b0;
        else             core_release <= 1'b1;

    // Release on tx_clk, four of its cycles after the core's first release cycle, which is the same core edge as
    // before. Released from clk_core, the reset missed recovery at the lanes by the core tree's extra latency.
    always_ff @(posedge tx_clk or negedge core_rst_n)
        if (!core_rst_n) tx_release <= 4'b0000;
        else             tx_release <= {tx_release[2:0], core_release};
    assign tx_rst = {8{~tx_release[3]}};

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
    logic [4:0] slot;
    logic [5:0] common_read;
    assign slot = paddr[6:2];
    assign common_read = common_now[6 * slot[4:2] +: 6] + {slot[1:0], 4'd0} +
                         ((scan_here[slot[4:2]] && scan_index[1:0] == slot[1:0]) ? 6'(scan_offset) : 6'd0);
    always @* begin
        pready = 1'b1;
        prdata = 32'd0;
        pslverr = scan_refused;
        if (paddr[11:8] == 4'h1 && paddr[7] == 1'b0)
            prdata = {10'd0, dac_code[6 * slot +: 6], 2'd0, trim_code[6 * slot +: 6], 2'd0, common_read};
        else if (paddr[11:8] == 4'h2 && paddr[7] == 1'b0)
            prdata = {20'd0, counts[12 * slot +: 12]};
        else if (paddr[11:5] == 7'b0011000)
            prdata = {17'd0, marker_word[3 * paddr[4:2] +: 3], 2'd0, word_delay[2 * paddr[4:2] +: 2], 3'd0,
                      word_phase_index(word_phase[2 * paddr[4:2] +: 2]), bit_slip[3 * paddr[4:2] +: 3]};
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
                12'h030: prdata = {16'd0, train_time};
                default: pslverr = psel && penable;
            endcase
    end

    function automatic logic [1:0] word_phase_index(input logic [1:0] gray);
        word_phase_index = {gray[1], gray[1] ^ gray[0]};
    endfunction

endmodule
