* batchopexg psrr: 50 mVpp supply ripple at 1 kHz, from 100 us, after the release of reset
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd ripple pwl(0 0 10u {vdd})
vripple ripple 0 sin(0 25m 1k 100u)
venable en 0 {vdd}

* no differential tone, as in cmrr.sp
xbench ecm ecm inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.1m 0 100n uic
let out = v(outp) - v(outn)
let supply = v(vdd)
wrdata psrr.dat out supply
.endc
.end
