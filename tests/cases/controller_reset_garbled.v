module channel_logic (CLK, EN, BIASOK, TEN, TDI, TDO, INJP, INJN, RST);
  input CLK, EN, BIASOK, TEN, TDI;
  output TDO, INJP, INJN, RST
  sg13g2_dfrbpq_1 kept (.CLK(CLK), .D(TDI), .RESET_B(TEN), .Q(TDO));
endmodule
