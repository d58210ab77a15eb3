// Reset test of the routed test_controller netlist
`timescale 1ns / 10ps

module controller_reset_tb;

  localparam int HALF = 10000;  // 50 kHz

  logic CLK = 1'b0, TEN = 1'bx, TDI = 1'b0;
  wire TDO, INJP, INJN;

  test_controller dut (.CLK, .TEN, .TDI, .TDO, .INJP, .INJN);

  always #HALF CLK = !CLK;

  // an output counts once it is X or Z at any time after TEN first falls
  logic watching = 1'b0;
  logic [2:0] unknown = '0;

  always @(watching, TDO, INJP, INJN)
    if (watching) unknown = unknown | {$isunknown(TDO), $isunknown(INJP), $isunknown(INJN)};

  task automatic put(input logic [7:0] frame);
    for (int i = 7; i >= 0; i--) begin
      @(negedge CLK);
      TDI = frame[i];
    end
  endtask

  initial begin
    #(HALF / 2) TEN = 1'b0;
    #1 watching = 1'b1;
    repeat (4) @(negedge CLK);
    TEN = 1'b1;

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
