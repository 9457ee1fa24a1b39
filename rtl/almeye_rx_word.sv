// Receive word and clock crossing

module almeye_rx_word (
    input  logic        rx_clk,
    input  logic        rx_rst,
    input  logic [7:0]  rx_data,
    input  logic [1:0]  word_phase,
    input  logic        clk,
    input  logic        rst_n,
    output logic [31:0] word,
    output logic        word_valid,
    output logic        fifo_error
);

    // The demux clock stops while its divider is held, so the reset asserts asynchronously
    logic [1:0] rx_reset_sync;
    always_ff @(posedge rx_clk or posedge rx_rst)
        if (rx_rst) rx_reset_sync <= 2'b11;
        else        rx_reset_sync <= {rx_reset_sync[0], 1'b0};
    wire rx_reset = rx_reset_sync[1];

    // The word phase comes from the core and changes one bit at a time (Gray order), so two flip-flops hold it
    logic [1:0] phase_sync1, phase_sync2;
    always_ff @(posedge rx_clk or posedge rx_reset)
        if (rx_reset) begin
            phase_sync1 <= 2'd0;
            phase_sync2 <= 2'd0;
        end else begin
            phase_sync1 <= word_phase;
            phase_sync2 <= phase_sync1;
        end

    // keep six demux words
    logic [1:0]  phase;
    logic [47:0] history;
    logic [2:0]  write_bin, write_gray;
    logic [31:0] memory [0:3];
    logic [55:0] stream;
    logic [31:0] collected;

    always_ff @(posedge rx_clk or posedge rx_reset)
        if (rx_reset) begin
            phase      <= 2'd0;
            history    <= 48'd0;
            write_bin  <= 3'd0;
            write_gray <= 3'd0;
        end else begin
            phase   <= phase + 2'd1;
            history <= {rx_data, history[47:8]};
            if (phase == 2'd3) begin
                write_bin  <= write_bin + 3'd1;
                write_gray <= (write_bin + 3'd1) ^ ((write_bin + 3'd1) >> 1);
            end
        end

    // Slip whole demux words at a fixed write moment: each step of the Gray-coded phase takes the word one demux
    // word older, so bit i of a word still comes from slice (i + 1) mod 4 and the FIFO timing never moves.
    assign stream = {rx_data, history};
    always @*
        case (phase_sync2)
            2'b00:   collected = stream[55:24];
            2'b01:   collected = stream[47:16];
            2'b11:   collected = stream[39:8];
            default: collected = stream[31:0];
        endcase

    // the reset holds the phase at 0, so it needs no term of its own here
    always_ff @(posedge rx_clk)
        if (phase == 2'd3) memory[write_bin[1:0]] <= collected;

    // synchronise the write pointer
    logic [2:0] write_sync1, write_sync2, read_bin;
    logic       started;
    logic [2:0] write_seen, fill;

    always @* begin
        write_seen[2] = write_sync2[2];
        for (int i = 1; i >= 0; i--) write_seen[i] = write_seen[i + 1] ^ write_sync2[i];
    end
    assign fill = write_seen - read_bin;

    // one read port: the first read takes the newest word seen, every later one the next
    logic [1:0] read_index;
    assign read_index = started ? read_bin[1:0] : 2'(write_seen - 3'd1);

    // The newest word seen is two to three core cycles old and is overwritten at four, so the read side starts
    // on it and then reads one word every cycle. The clocks are mesochronous, so that distance holds and leaves
    // a core cycle for the drift of rx_clk while the interpolators move. A fill outside 0 to 2 means it slipped.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            write_sync1 <= 3'd0;
            write_sync2 <= 3'd0;
            read_bin    <= 3'd0;
            started     <= 1'b0;
            word        <= 32'd0;
            word_valid  <= 1'b0;
            fifo_error  <= 1'b0;
        end else if (rx_rst) begin
            write_sync1 <= 3'd0;
            write_sync2 <= 3'd0;
            read_bin    <= 3'd0;
            started     <= 1'b0;
            word        <= 32'd0;
            word_valid  <= 1'b0;
        end else begin
            write_sync1 <= write_gray;
            write_sync2 <= write_sync1;
            if (!started) begin
                if (fill != 3'd0) begin
                    started    <= 1'b1;
                    word       <= memory[read_index];
                    word_valid <= 1'b1;
                    read_bin   <= write_seen;
                end
            end else begin
                if (fill > 3'd2) fifo_error <= 1'b1;
                word     <= memory[read_index];
                read_bin <= read_bin + 3'd1;
            end
        end

endmodule
