// Receive word and clock crossing

module almeye_rx_word (
    input  logic        rx_clk,
    input  logic        rx_rst,
    input  logic [7:0]  rx_data,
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

    // collect four demux words
    logic [1:0]  phase;
    logic [23:0] collect;
    logic [2:0]  write_bin, write_gray;
    logic [31:0] memory [0:3];

    always_ff @(posedge rx_clk or posedge rx_reset)
        if (rx_reset) begin
            phase      <= 2'd0;
            collect    <= 24'd0;
            write_bin  <= 3'd0;
            write_gray <= 3'd0;
        end else begin
            phase <= phase + 2'd1;
            case (phase)
                2'd0: collect[7:0]   <= rx_data;
                2'd1: collect[15:8]  <= rx_data;
                2'd2: collect[23:16] <= rx_data;
                default: begin
                    write_bin  <= write_bin + 3'd1;
                    write_gray <= (write_bin + 3'd1) ^ ((write_bin + 3'd1) >> 1);
                end
            endcase
        end

    always_ff @(posedge rx_clk)
        if (!rx_reset && phase == 2'd3) memory[write_bin[1:0]] <= {rx_data, collect};

    // synchronise the write pointer
    logic [2:0] write_sync1, write_sync2, read_bin;
    logic       started;
    logic [2:0] write_seen, fill;

    always @* begin
        write_seen[2] = write_sync2[2];
        for (int i = 1; i >= 0; i--) write_seen[i] = write_seen[i + 1] ^ write_sync2[i];
    end
    assign fill = write_seen - read_bin;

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
                    word       <= memory[2'(write_seen - 3'd1)];
                    word_valid <= 1'b1;
                    read_bin   <= write_seen;
                end
            end else begin
                if (fill > 3'd2) fifo_error <= 1'b1;
                word     <= memory[read_bin[1:0]];
                read_bin <= read_bin + 3'd1;
            end
        end

endmodule
