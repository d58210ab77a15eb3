// test_controller for ngspice's d_cosim, with one input and one output vector,
// because vlnggen lists single-bit ports in an order of its own
module test_controller_cosim (
    input  wire [2:0] inputs,
    output wire [2:0] outputs
);

  test_controller controller (
      .CLK (inputs[2]),
      .TEN (inputs[1]),
      .TDI (inputs[0]),
      .TDO (outputs[2]),
      .INJP(outputs[1]),
      .INJN(outputs[0])
  );

endmodule
