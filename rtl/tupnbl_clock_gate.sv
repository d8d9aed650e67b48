// Latch-based clock gate for the controller, the kit's sg13g2_lgcp_1 after
// synthesis. The enable is latched while CLK is low and ANDed with CLK, so the
// gated clock never glitches and its falling edge, where the controller's
// flops switch, follows CLK fall in every enabled cycle.

module tupnbl_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);

`ifdef SYNTHESIS
    // The kit's integrated gate, so that the clock tree builder and the timer
    // see a clock gate with its own setup check, not a loose latch and AND.
    sg13g2_lgcp_1 gate (
        .CLK  (CLK),
        .GATE (ENABLE),
        .GCLK (GCLK)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!CLK)
            enable_latched = ENABLE;
    end

    assign GCLK = CLK & enable_latched;
`endif

endmodule
