// Reset test of almeye_byte

module almeye_reset_tb;

    logic         rst_n;
    logic         clk_core = 1'b0, tx_clk = 1'b0, pattern_ack = 1'b0;
    logic         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [11:0]  paddr = 12'd0;
    logic [31:0]  pwdata = 32'd0;
    logic [7:0]   rx_clk = 8'd0;
    logic [63:0]  rx_data = 64'd0;
    logic [255:0] wr_word = 256'd0;

    logic [31:0]  prdata;
    logic         pready, pslverr, pattern_req, rd_valid, train_done, train_flag;
    logic [63:0]  tx_data;
    logic [191:0] pi_gray, trim_code, dac_code;
    logic [31:0]  drv_code;
    logic [7:0]   odt_en, cal_en, tx_en, rx_rst, tx_rst;
    logic [2:0]   pattern_sel;
    logic [255:0] rd_word;

    almeye_byte dut (.*);

    // Every output in one vector, so each bit is checked
    wire [1102:0] outputs = {prdata, pready, pslverr, tx_data, pi_gray, trim_code, dac_code, drv_code, odt_en, cal_en,
                             tx_en, rx_rst, tx_rst, pattern_sel, pattern_req, rd_word, rd_valid, train_done,
                             train_flag};

    function automatic int unknowns(input logic [1102:0] bits);
        unknowns = 0;
        for (int i = 0; i < 1103; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknowns++;
    endfunction

    initial begin
        // outputs are unknown at power-up, which shows that the count sees them
        #50 $display("reset_unknowns_before = %0d", unknowns(outputs));

        // hold every clock still and assert the outside reset
        #50 rst_n = 1'b0;
        #10000;
        $display("reset test: %0d unknown output bits with clk_core still and rst_n low", unknowns(outputs));
        $display("reset_unknowns = %0d", unknowns(outputs));
        $display("reset_output_bits = %0d", $bits(outputs));
        $finish;
    end

endmodule
