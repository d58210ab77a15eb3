* batchopexg tran_gain: 2 mVpp differential sine at 1 kHz
.include spice/batchopexg.spice
.include benches/channel_fixture.spice

* every transient starts from a 10 us supply ramp, the way the chip powers up,
* so that reset sets the state
vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm sin(0 0.5m 1k 0 0 0)
vinn eln ecm sin(0 0.5m 1k 0 0 180)

.save v(outp) v(outn) v(elp) v(eln)

.control
set wr_singlescale
set wr_vecnames
tran 20n 2.3m 0 50n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
wrdata tran_gain.dat out in
.endc
.end
