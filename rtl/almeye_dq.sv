// Byte logic, receive path of one DQ

module almeye_dq (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              rx_clk,
    input  logic              rx_rst,
    input  logic [7:0]        rx_data,

    input  logic              prbs15,
    input  logic              count_errors,
    input  logic              count_clear,
    input  logic              count_enable,
    input  logic [1:0]        word_phase,
    input  logic [2:0]        bit_slip,
    input  logic [1:0]        word_delay,

    input  logic [5:0]        common,
    input  logic              scan_here,
    input  logic [1:0]        scan_slice,
    input  logic [4:0]        scan_offset,

    output logic [23:0]       pi_gray,
    output logic [5:0]        common_now,
    output logic [47:0]       counts,
    output logic              marker_seen,
    output logic [31:0]       word,
    output logic              word_valid,
    output logic              fifo_error
);

    localparam logic [31:0] MARKER = 32'h6B1E_C5D3;

    // receive word
    logic [31:0] fifo_word;
    logic        fifo_valid;

    almeye_rx_word receive (
        .rx_clk(rx_clk), .rx_rst(rx_rst), .rx_data(rx_data), .word_phase(word_phase), .clk(clk), .rst_n(rst_n),
        .word(fifo_word), .word_valid(fifo_valid), .fifo_error(fifo_error)
    );

    // Check PRBS on the FIFO word, whose bit i always comes from slice (i + 1) mod 4. The polynomial select is
    // registered here, so the top's gating of it is off the checker's paths; synthesis merges the eight copies.
    logic        prbs15_here;
    logic [31:0] bit_errors;
    logic        checked_valid;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) prbs15_here <= 1'b0;
        else        prbs15_here <= prbs15;

    almeye_prbs_check check (
        .clk(clk), .rst_n(rst_n), .prbs15(prbs15_here), .word(fifo_word), .valid(fifo_valid),
        .errors(bit_errors), .errors_valid(checked_valid)
    );

    // count stage: the ones or the errors of each slice in a word, registered
    logic [31:0] counted;
    logic [3:0]  word_count [0:3];
    logic        word_count_valid;
    always @* counted = count_errors ? bit_errors : fifo_word;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int s = 0; s < 4; s++) word_count[s] <= 4'd0;
            word_count_valid <= 1'b0;
        end else begin
            for (int s = 0; s < 4; s++) word_count[s] <= word_count_sum(counted, s);
            word_count_valid <= checked_valid;
        end

    function automatic logic [3:0] word_count_sum(input logic [31:0] bits, input int slice_index);
        word_count_sum = 4'd0;
        for (int j = 0; j < 8; j++) word_count_sum = word_count_sum + {3'd0, bits[4 * j + (slice_index + 3) % 4]};
    endfunction

    // slice counters, saturating
    logic [11:0] count [0:3];
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            for (int s = 0; s < 4; s++) count[s] <= 12'd0;
        else if (count_clear)
            for (int s = 0; s < 4; s++) count[s] <= 12'd0;
        else if (count_enable && word_count_valid)
            for (int s = 0; s < 4; s++)
                count[s] <= (count[s] < 12'hFF8) ? count[s] + {8'd0, word_count[s]} : 12'hFFF;

    always @*
        for (int s = 0; s < 4; s++) counts[12 * s +: 12] = count[s];

    // align by bit slip; the 1:4 stage slips whole demux words
    logic [6:0]  previous_bits;
    logic [31:0] aligned;
    logic [38:0] window;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) previous_bits <= 7'd0;
        else        previous_bits <= fifo_word[31:25];

    assign window = {fifo_word, previous_bits};
    assign aligned = window[bit_slip +: 32];
    assign marker_seen = fifo_valid && aligned == MARKER;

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
            delayed_valid <= {delayed_valid[1:0], fifo_valid};
        end
    assign word       = (word_delay == 2'd0) ? aligned : delayed[word_delay - 2'd1];
    assign word_valid = (word_delay == 2'd0) ? fifo_valid : delayed_valid[word_delay - 2'd1];

    // Step the common code one Gray code a cycle, the short way round. The scanned slice moves by the byte's
    // scan offset, which changes only while every common code stands still.
    logic [5:0] pi_now [0:3];
    always @*
        for (int s = 0; s < 4; s++)
            pi_now[s] = common_now + 6'(16 * s) + ((scan_here && scan_slice == 2'(s)) ? 6'($signed(scan_offset)) : 6'd0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            common_now <= 6'd0;
            pi_gray    <= {6'h28, 6'h30, 6'h18, 6'h00};
        end else begin
            if (common_now != common)
                common_now <= (6'(common - common_now) < 6'd32) ? common_now + 6'd1 : common_now - 6'd1;
            for (int s = 0; s < 4; s++) pi_gray[6 * s +: 6] <= pi_now[s] ^ (pi_now[s] >> 1);
        end

endmodule
