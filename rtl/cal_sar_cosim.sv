// vlnggen reorders the ports of its top module, so d_cosim gets one input
// and one output vector, listed msb first on its instance line.
module cal_sar_cosim (
    input  logic [4:0] inputs,
    output logic [8:0] outputs
);

  cal_sar logic_core (
      .clk     (inputs[4]),
      .en      (inputs[3]),
      .pd      (inputs[2]),
      .lo_sense(inputs[1]),
      .decision(inputs[0]),
      .trim    (outputs[8:3]),
      .strobe  (outputs[2]),
      .busy    (outputs[1]),
      .done    (outputs[0])
  );

endmodule
