// Clock gate

`timescale 1ns/1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    // The kit's latch-based gate. The platform lists it as dont_use, so it is placed here
    // by hand and synthesis keeps it as it stands.
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_latched;

    // Take the enable while the clock is low, so the gated clock never glitches
    always_latch
        if (!clk) enable_latched = enable;

    assign gated_clk = clk & enable_latched;
`endif

endmodule
