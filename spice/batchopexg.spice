* batchopexg channel

.subckt batchopexg INP INN OUTP OUTN CLK EN IBIAS VTEST INJP INJN VDD VSS

* clocks and reset
xclock CLK EN BIASOK PH1 PH1B PH2 PH2B PO1 PO1B PO2 PO2B RST VDD VSS clock_gen

* input modulator and test injection
xchopin INP INN AP AN XP XN PH1 PH1B PH2 PH2B INJP INJN VTEST VDD VSS chopper_in

* Cin, Cfb, pseudo-resistors, reset switches
xcaps AP AN XP XN YP YN RST PRB VDD VSS cap_network

* amplifier and common-mode loop
xota XP XN YP YN CMC IBIAS BN PRB BIASOK VCM VDD VSS ota
xcmfb YP YN CMC BN VCM VDD VSS cmfb

* demodulator and low-pass
xchopout YP YN ZP ZN PO1 PO1B PO2 PO2B VDD VSS chopper_out
xlowpass ZP ZN OUTP OUTN VSS lowpass

.ends batchopexg
