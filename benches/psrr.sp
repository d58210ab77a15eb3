* batchopexg psrr: 50 mVpp supply ripple at 1 kHz, 1 mVpp differential at 2 kHz
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd ripple pwl(0 0 10u {vdd})
vripple ripple 0 sin(0 25m 1k)
venable en 0 {vdd}
vinp elp ecm sin(0 0.25m 2k 0 0 0)
vinn eln ecm sin(0 0.25m 2k 0 0 180)
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(elp) v(eln) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.3m 0 100n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
let supply = v(vdd)
wrdata psrr.dat out in supply
.endc
.end
