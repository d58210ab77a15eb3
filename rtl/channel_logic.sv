// Logic of one channel: the test-mode controller and the reset sequencer
module channel_logic (
    input  logic CLK,
    input  logic EN,
    input  logic BIASOK,
    input  logic TEN,
    input  logic TDI,
    output logic TDO,
    output logic INJP,
    output logic INJN,
    output logic RST
);

  test_controller controller (.CLK, .TEN, .TDI, .TDO, .INJP, .INJN);

  reset_sequencer sequencer (.CLK, .EN, .BIASOK, .RST);

endmodule
