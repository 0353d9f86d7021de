// Latch-based clock gate

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic clk_gated
);

    logic enable_latched;

    // Hold enable while clk is high
    always_latch
        if (!clk)
            enable_latched <= enable;

    assign clk_gated = clk & enable_latched;

endmodule
