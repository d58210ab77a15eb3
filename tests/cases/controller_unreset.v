// channel_logic stand-in for the reset test: INJP and RST come from registers
// that no reset reaches and INJN is left undriven, so three outputs stay
// unknown
module channel_logic (CLK, EN, BIASOK, TEN, TDI, TDO, INJP, INJN, RST);
  input CLK, EN, BIASOK, TEN, TDI;
  output TDO, INJP, INJN, RST;
  wire high, loop;

  sg13g2_tiehi tie (.L_HI(high));
  sg13g2_dfrbpq_1 kept (.CLK(CLK), .D(TDI), .RESET_B(TEN), .Q(TDO));
  sg13g2_dfrbpq_1 free (.CLK(CLK), .D(loop), .RESET_B(high), .Q(INJP));
  sg13g2_inv_1 back (.A(INJP), .Y(loop));
  sg13g2_dfrbpq_1 late (.CLK(CLK), .D(loop), .RESET_B(high), .Q(RST));
endmodule
