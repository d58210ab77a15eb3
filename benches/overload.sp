* batchopexg overload: 2.5 mV in, a 10 mV step that clips the OTA from 300 to 500 us, then 2.5 mV again
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm pwl(0 1.25m 300u 1.25m 301u 5m 500u 5m 501u 1.25m)
vinn eln ecm pwl(0 -1.25m 300u -1.25m 301u -5m 500u -5m 501u -1.25m)
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.5m 0 100n uic
let out = v(outp) - v(outn)
wrdata overload.dat out
.endc
.end
