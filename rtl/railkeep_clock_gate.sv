// -----------------------------------------------------------------------------
// railkeep_clock_gate.sv  Latch-based clock gate
// -----------------------------------------------------------------------------

module railkeep_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS

    // The flow maps this onto the kit's integrated gate (sg13g2_lgcp_1), so
    // STA times the enable against the rising edge as a clock gating check.
    OPENROAD_CLKGATE u_cell (
        .CK  (clk),
        .E   (enable),
        .GCK (gated_clk)
    );

`else

    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gated_clk = clk & enable_held;

`endif

endmodule
