// lpw_clock_gate for synthesis: the kit's latch-based clock gate
module lpw_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

endmodule
