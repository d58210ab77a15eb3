* batchopexg cmrr: 100 mVpp common mode at 1 kHz, 1 mVpp differential at 2 kHz
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}

* the 2 kHz differential tone sets the gain that the common-mode response is held against
vcommon cm ecm sin(0 50m 1k)
vinp elp cm sin(0 0.25m 2k 0 0 0)
vinn eln cm sin(0 0.25m 2k 0 0 180)
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(elp) v(eln)

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.3m 0 100n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
let common = (v(elp) + v(eln)) / 2
wrdata cmrr.dat out in common
.endc
.end
