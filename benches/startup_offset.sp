* batchopexg startup_offset: EN rising after a supply ramp, 2.5 mV in, 6 mV offset at the OTA input
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 pwl(0 0 50u 0 50.002u {vdd})
vinp elp ecm 1.25m
vinn eln ecm -1.25m

* a 3-sigma OTA offset placed in series with XP, which reset must store on Cin
xbench elp eln inp inn clk ibias outp outn chopped_bench
voffset xpg xp 6m
xlogic clk en biasok 0 0 tdo injp injn rst vdd 0 channel_logic
xclock clk rst ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b vdd 0 clock_gen
xcore inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 injp injn
+ xp xn xpg xn yp yn cmc cmc vdd 0 batchopexg_core

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 20n 600u 0 100n uic
let late = v(outp) - v(outn)
wrdata startup_offset.dat late
.endc
.end
