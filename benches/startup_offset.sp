* batchopexg startup_offset: EN rising after a supply ramp, 2.5 mV in, 6 mV offset at the OTA input
.include spice/batchopexg.spice

* the channel with a 6 mV source in series with the OTA's XP input, a 3-sigma
* offset placed by hand; the offset must be stored on Cin during reset
.subckt channel_offset INP INN OUTP OUTN CLK EN IBIAS VDD VSS
xclock CLK EN BIASOK PH1 PH1B PH2 PH2B PO1 PO1B PO2 PO2B RST VDD VSS clock_gen
xchopin INP INN AP AN XP XN PH1 PH1B PH2 PH2B VSS VSS VSS VDD VSS chopper_in
xcaps AP AN XP XN YP YN RST PRB VDD VSS cap_network
voffset XPO XP 6m
xota XPO XN YP YN CMC IBIAS BN PRB BIASOK VCM VDD VSS ota
xcmfb YP YN CMC BN VCM VDD VSS cmfb
xchopout YP YN ZP ZN PO1 PO1B PO2 PO2B VDD VSS chopper_out
xlowpass ZP ZN OUTP OUTN VSS lowpass
.ends channel_offset

vsupply vdd 0 pwl(0 0 10u {vdd})
vclock clock 0 pulse(0 {vdd} 5u 2n 2n 9.998u 20u)
rclock clock clk 1k
* electrode common mode rises with the supply
vcommon_ramp ecm 0 pwl(0 0 10u {vdd/2})
vinp elp ecm 1.25m
vinn eln ecm -1.25m
relectp elp inp 10k
relectn eln inn 10k
cpadp inp 0 0.5p
cpadn inn 0 0.5p
ibias ibias 0 pwl(0 0 10u 1u)
venable en 0 pwl(0 0 50u 0 50.002u {vdd})
xdut inp inn outp outn clk en ibias vdd 0 channel_offset
cloadp outp 0 1p
cloadn outn 0 1p

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 20n 600u 0 50n uic
let late = v(outp) - v(outn)
wrdata startup_offset.dat late
.endc
.end
