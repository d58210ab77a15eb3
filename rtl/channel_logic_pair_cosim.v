// Two channel_logic blocks in one d_cosim instance, for a deck with two
// channels. vlnggen's shim keeps one output table for every d_cosim instance
// in a deck, so a deck may hold only one of them.
module channel_logic_pair_cosim (
    input  wire [9:0] inputs,
    output wire [7:0] outputs
);

  channel_logic_cosim first (
      .inputs (inputs[9:5]),
      .outputs(outputs[7:4])
  );

  channel_logic_cosim second (
      .inputs (inputs[4:0]),
      .outputs(outputs[3:0])
  );

endmodule
