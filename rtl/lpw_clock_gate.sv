`timescale 1ns/1ps

// Latch-based clock gate for simulation; the flow maps it to sg13g2_lgcp_1 (flow/lpw_clock_gate.sv)
module lpw_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_latched;

    // transparent while clk is low, so enable may settle anywhere in the cycle
    always_latch begin
        if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;

endmodule
