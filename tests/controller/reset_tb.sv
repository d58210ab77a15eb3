// Reset test of the routed channel_logic netlist
`timescale 1ns / 10ps

module controller_reset_tb;

  localparam int HALF = 10000;  // 50 kHz

  logic CLK = 1'b0, EN = 1'bx, BIASOK = 1'bx, TEN = 1'bx, TDI = 1'b0;
  wire TDO, INJP, INJN, RST;

  channel_logic dut (.CLK, .EN, .BIASOK, .TEN, .TDI, .TDO, .INJP, .INJN, .RST);

  always #HALF CLK = !CLK;

  // an output counts once it is X or Z at any time after EN, BIASOK and TEN
  // first fall
  logic watching = 1'b0;
  logic [3:0] unknown = '0;

  always @(watching, TDO, INJP, INJN, RST)
    if (watching) unknown = unknown | {$isunknown(TDO), $isunknown(INJP), $isunknown(INJN), $isunknown(RST)};

  task automatic put(input logic [7:0] frame);
    for (int i = 7; i >= 0; i--) begin
      @(negedge CLK);
      TDI = frame[i];
    end
  endtask

  initial begin
    // power-up: bias first, then the channel and test mode
    #(HALF / 2) {EN, BIASOK, TEN} = 3'b000;
    #1 watching = 1'b1;
    repeat (2) @(negedge CLK);
    #(HALF / 3) BIASOK = 1'b1;
    repeat (2) @(negedge CLK);
    {EN, TEN} = 2'b11;

    // plus, then step with k = 1, from the first slot on
    @(negedge CLK);
    put(8'b1_01_0000_0);
    repeat (16) @(negedge CLK);
    put(8'b1_11_0001_0);
    repeat (24) @(negedge CLK);
    TDI = 1'b0;
    repeat (8) @(negedge CLK);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
