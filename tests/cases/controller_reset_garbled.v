module test_controller (CLK, TEN, TDI, TDO, INJP, INJN);
  input CLK, TEN, TDI;
  output TDO, INJP, INJN
  sg13g2_dfrbpq_1 kept (.CLK(CLK), .D(TDI), .RESET_B(TEN), .Q(TDO));
endmodule
