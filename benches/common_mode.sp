* batchopexg common_mode: 1 mV DC with a 1 kHz common-mode sine of 100 mV peak on the electrodes
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}

* the common mode starts after start-up, so reset does not store it
vcommon cm ecm sin(0 100m 1k 300u)
vinp elp cm 0.5m
vinn eln cm -0.5m
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(elp) v(eln)

.control
set wr_singlescale
set wr_vecnames
tran 20n 2.3m 0 100n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
wrdata common_mode.dat out in
.endc
.end
