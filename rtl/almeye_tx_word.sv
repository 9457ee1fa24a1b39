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
    logic       seen, seen_last;
    logic [1:0] quarter;
    always_ff @(posedge tx_clk or posedge tx_rst)
        if (tx_rst) begin
            seen      <= 1'b0;
            seen_last <= 1'b0;
            quarter   <= 2'd0;
            tx_data   <= 8'd0;
        end else begin
            seen      <= toggle;
            seen_last <= seen;
            quarter   <= (seen != seen_last) ? 2'd2 : quarter + 2'd1;
            tx_data   <= word[quarter * 8 +: 8];
        end

endmodule
