// Receive FIFO at one phase of rx_clk

module almeye_rx_word_tb;

    logic        clk = 1'b0, rx_clk = 1'b0, rst_n = 1'b0, rx_rst = 1'b1;
    logic [7:0]  rx_data = 8'd0;
    logic [1:0]  word_phase = 2'd0;
    logic [31:0] word;
    logic        word_valid, fifo_error;
    int          phase_ps, stretch_ps, words, breaks;
    logic [7:0]  expected;
    logic        seen;

    almeye_rx_word dut (.*);

    // clk_core of 2 ns, rx_clk of 500 ps starting phase_ps later. One low phase of clk_core, 50 cycles after
    // the FIFO starts, lasts stretch_ps longer, which moves the read side behind the write side for good.
    initial begin
        if (!$value$plusargs("phase_ps=%d", phase_ps)) $fatal(1, "no +phase_ps given");
        if (!$value$plusargs("stretch_ps=%d", stretch_ps)) stretch_ps = 0;
        fork
            begin
                repeat (120) #1000 clk = ~clk;
                #(stretch_ps);
                forever #1000 clk = ~clk;
            end
            begin
                #(phase_ps);
                forever #250 rx_clk = ~rx_clk;
            end
        join_none
    end

    // count up one byte a demux word, so every word holds four consecutive bytes
    always @(posedge rx_clk) rx_data <= rx_data + 8'd1;

    // release the resets, then check 200 words in order
    initial begin
        words = 0;
        breaks = 0;
        seen = 1'b0;
        #5100 rst_n = 1'b1;
        #4000 rx_rst = 1'b0;
        repeat (240) begin
            @(posedge clk);
            #1;
            if (word_valid) begin
                if (seen && word[7:0] != expected) breaks++;
                if (word[15:8] != word[7:0] + 8'd1 || word[31:24] != word[7:0] + 8'd3) breaks++;
                expected = word[7:0] + 8'd4;
                seen = 1'b1;
                words++;
            end
        end
        $display("fifo_phase_ps = %0d", phase_ps);
        $display("fifo_stretch_ps = %0d", stretch_ps);
        $display("fifo_words = %0d", words);
        $display("fifo_breaks = %0d", breaks);
        $display("fifo_error = %0d", fifo_error);
        $finish;
    end

endmodule
