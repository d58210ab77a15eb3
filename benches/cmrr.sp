* batchopexg cmrr: 100 mVpp common mode at 1 kHz, from 100 us, after the release of reset
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}

* The inputs carry no differential tone: its start-up leaked into the 1 kHz
* bin and moved the reading by 12 dB with the start of the window
* (doc/design_notes.rst). The post refers the 1 kHz output to the input by
* the nominal gain.
vcommon cm ecm sin(0 50m 1k 100u)
xbench cm cm inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(cm)

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.1m 0 100n uic
let out = v(outp) - v(outn)
let common = v(cm)
wrdata cmrr.dat out common
.endc
.end
