// Write word onto the 2 GHz lane

module almeye_tx_word (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] word,
    input  logic        tx_clk,
    input  logic        tx_rst,
    output logic [7:0]  tx_data
);

    // mark each core cycle
    logic toggle;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) toggle <= 1'b0;
        else        toggle <= ~toggle;

    // Both clocks come from one divider, so the word is sampled directly. The toggle sets which quarter is sent,
    // and the flow's timing holds the crossing.
    // tx_rst can leave inside the setup and hold window of a tx_retime2 lane, so the lanes see all ones during
    // the reset and for one word after it, whichever cycle they leave reset in.
    logic       seen, seen_last;
    logic [1:0] quarter;
    logic [2:0] idle;
    always_ff @(posedge tx_clk or posedge tx_rst)
        if (tx_rst) begin
            seen      <= 1'b0;
            seen_last <= 1'b0;
            quarter   <= 2'd0;
            idle      <= 3'd3;
            tx_data   <= 8'hFF;
        end else begin
            seen      <= toggle;
            seen_last <= seen;
            quarter   <= (seen != seen_last) ? 2'd2 : quarter + 2'd1;
            if (idle != 3'd0) idle <= idle - 3'd1;
            tx_data   <= (idle != 3'd0) ? 8'hFF : word[quarter * 8 +: 8];
        end

endmodule
