module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  // the kit marks this cell dont_use, so it is instantiated by name
  sg13g2_lgcp_1 gate (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(enable)
  );
`else
  logic enable_latch;

  always_latch
    if (!clk) enable_latch = enable;

  assign gated_clk = clk & enable_latch;
`endif

endmodule
