* batchopexg channel

.include channel_logic.spice

* the channel logic (reset sequencer and test-mode controller) and the analog channel
.subckt batchopexg INP INN OUTP OUTN CLK EN IBIAS VTEST TEN TDI TDO VDD VSS
xlogic CLK EN BIASOK TEN TDI TDO INJP INJN RST VDD VSS channel_logic
xchannel INP INN OUTP OUTN CLK RST BIASOK IBIAS VTEST INJP INJN VDD VSS batchopexg_channel
.ends batchopexg

* The analog channel, which takes RST, INJP and INJN from the logic. A bench
* with two channels in one deck drives both from one channel_logic_pair.
.subckt batchopexg_channel INP INN OUTP OUTN CLK RST BIASOK IBIAS VTEST INJP INJN VDD VSS
xclock CLK RST PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B PO1 PO1B PO2 PO2B VDD VSS clock_gen
xcore INP INN OUTP OUTN PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B PO1 PO1B PO2 PO2B RST BIASOK IBIAS VTEST INJP INJN
+ XP XN XP XN YP YN CMC CMC VDD VSS batchopexg_core
.ends batchopexg_channel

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
