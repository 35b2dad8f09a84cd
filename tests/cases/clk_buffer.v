module sagpulse_seq (clk, rst_n, en, core_en);
 input clk;
 input rst_n;
 input en;
 output core_en;
 wire clknet_0_clk;
 wire gclk;

 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_lgcp_1 clock_gate (.GATE(en),
    .CLK(clknet_0_clk),
    .GCLK(gclk));
 sg13g2_dfrbpq_1 \core_en$_DFF_PN0_  (.RESET_B(rst_n),
    .D(en),
    .Q(core_en),
    .CLK(gclk));
endmodule
