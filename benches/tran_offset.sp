* batchopexg tran_offset: both inputs at the same level
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm 0
vinn eln ecm 0
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
* the post averages the last 200 us; from 100 us, it reads within 0.25 uV of
* the average from 200 us to 400 us in the 20 samples of a CI run (2026-12-26)
tran 20n 300u 0 100n uic
let out = v(outp) - v(outn)
wrdata tran_offset.dat out
.endc
.end
