* batchopexg channel

.include test_controller.spice

* A second channel in one deck passes controller=2 (see test_controller.spice).
.subckt batchopexg INP INN OUTP OUTN CLK EN IBIAS VTEST TEN TDI TDO VDD VSS controller=1
xcontroller CLK TEN TDI TDO INJP INJN VDD VSS test_controller index={controller}
xclock CLK EN BIASOK PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B PO1 PO1B PO2 PO2B RST VDD VSS clock_gen
xcore INP INN OUTP OUTN PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B PO1 PO1B PO2 PO2B RST BIASOK IBIAS VTEST INJP INJN
+ XP XN XP XN YP YN CMC CMC VDD VSS batchopexg_core
.ends batchopexg

* Everything but the clock generator, with both loops brought out. The OTA's
* input gates (XPG, XNG) and its common-mode control input (CMCG) are ports
* apart from the nets that drive them (XP, XN, CMC), so a bench can open a
* loop or place an offset there; YP and YN are the OTA outputs.
.subckt batchopexg_core INP INN OUTP OUTN PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B PO1 PO1B PO2 PO2B RST BIASOK
+ IBIAS VTEST INJP INJN XP XN XPG XNG YP YN CMC CMCG VDD VSS

* input modulator and test injection
xchopin INP INN AP AN XP XN PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B INJP INJN VTEST VDD VSS chopper_in

* Cin, Cfb, pseudo-resistors, reset switches
xcaps AP AN XP XN YP YN RST PRB VDD VSS cap_network

* amplifier and common-mode loop
xota XPG XNG YP YN CMCG IBIAS BN PRB BIASOK VCM VDD VSS ota
xcmfb YP YN CMC BN VCM VDD VSS cmfb

* demodulator and low-pass
xchopout YP YN ZP ZN PO1 PO1B PO2 PO2B VDD VSS chopper_out
xlowpass ZP ZN OUTP OUTN VSS lowpass

.ends batchopexg_core
