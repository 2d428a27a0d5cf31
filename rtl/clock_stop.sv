module clock_stop (
    input  logic clk,
    input  logic pd,
    output logic clk_run
);

  logic pd_n;

`ifdef SYNTHESIS
  // one kit gate is the clk pin's only load, so a clock that runs on in
  // power-down toggles nothing behind it
  sg13g2_inv_1 invert (
      .Y(pd_n),
      .A(pd)
  );
  sg13g2_and2_1 stop (
      .X(clk_run),
      .A(clk),
      .B(pd_n)
  );
`else
  assign pd_n = ~pd;
  assign clk_run = clk & pd_n;
`endif

endmodule
