// channel_logic for ngspice's d_cosim, with one input and one output vector,
// because vlnggen lists single-bit ports in an order of its own
module channel_logic_cosim (
    input  wire [4:0] inputs,
    output wire [3:0] outputs
);

  channel_logic channel (
      .CLK   (inputs[4]),
      .TEN   (inputs[3]),
      .TDI   (inputs[2]),
      .EN    (inputs[1]),
      .BIASOK(inputs[0]),
      .TDO   (outputs[3]),
      .INJP  (outputs[2]),
      .INJN  (outputs[1]),
      .RST   (outputs[0])
  );

endmodule
