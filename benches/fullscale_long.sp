* batchopexg fullscale_long: 2.5 mV DC for 10 ms, to see where the OTA input common mode settles
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm 1.25m
vinn eln ecm -1.25m
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(xdut.xchannel.xp) v(xdut.xchannel.xn) v(xdut.xchannel.xcore.vcm)

.control
set wr_singlescale
set wr_vecnames
tran 20n 10m 0 100n uic
let out = v(outp) - v(outn)
let input_cm = (v(xdut.xchannel.xp) + v(xdut.xchannel.xn)) / 2 - v(xdut.xchannel.xcore.vcm)
wrdata fullscale_long.dat out input_cm
.endc
.end
