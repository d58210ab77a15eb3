// test_controller stand-in for the reset test: INJP comes from a register that
// no reset reaches and INJN is left undriven, so two outputs stay unknown
module test_controller (CLK, TEN, TDI, TDO, INJP, INJN);
  input CLK, TEN, TDI;
  output TDO, INJP, INJN;
  wire high, loop;

  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbpq_1 kept (.CLK(CLK), .D(TDI), .RESET_B(TEN), .Q(TDO));
  sg13g2_dfrbpq_1 free (.CLK(CLK), .D(loop), .RESET_B(high), .Q(INJP));
  sg13g2_inv_1 back (.A(INJP), .Y(loop));
endmodule
