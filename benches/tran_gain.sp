* batchopexg tran_gain: 2 mVpp differential sine at 1 kHz
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm sin(0 0.5m 1k 0 0 0)
vinn eln ecm sin(0 0.5m 1k 0 0 180)
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(elp) v(eln)

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.3m 0 100n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
wrdata tran_gain.dat out in
.endc
.end
