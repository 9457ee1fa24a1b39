// Testbench wrapper of almeye_byte

module almeye_tb (
    input  logic         clk_core,
    input  logic         rst_n,
    input  logic         rx_clock,
    input  logic         tx_clk,
    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [11:0]  paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,
    input  logic [63:0]  rx_data,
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

    // Each DQ's receive clock lags the last by 30 ps, so the DQ's FIFO can start on different core cycles.
    // cocotb drives one single-bit clock, and every lag stays short of the falling edge that moves rx_data.
    logic [7:0] rx_clk;
    for (genvar d = 0; d < 8; d++) begin : skew
        assign #(30 * d) rx_clk[d] = rx_clock;
    end

    almeye_byte byte_logic (
        .clk_core(clk_core), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .rx_clk(rx_clk), .rx_data(rx_data), .tx_clk(tx_clk), .tx_data(tx_data),
        .pi_gray(pi_gray), .trim_code(trim_code), .dac_code(dac_code), .drv_code(drv_code),
        .odt_en(odt_en), .cal_en(cal_en), .tx_en(tx_en), .rx_rst(rx_rst), .tx_rst(tx_rst),
        .pattern_sel(pattern_sel), .pattern_req(pattern_req), .pattern_ack(pattern_ack),
        .rd_word(rd_word), .rd_valid(rd_valid), .wr_word(wr_word),
        .train_done(train_done), .train_flag(train_flag)
    );

endmodule
