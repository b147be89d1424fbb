// Clock gate on the kit's cell

module vernier_clock_gate (
    input  clk,
    input  enable,
    output gated_clk
);

    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
