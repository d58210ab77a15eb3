* batchopexg psrr: 50 mVpp supply ripple at 1 kHz, 1 mVpp differential at 2 kHz
.include spice/batchopexg.spice
.include benches/channel_fixture.spice

* every transient starts from a 10 us supply ramp, the way the chip powers up,
* so that reset sets the state
vsupply vdd ripple pwl(0 0 10u {vdd})
vripple ripple 0 sin(0 25m 1k)
venable en 0 {vdd}
vinp elp ecm sin(0 0.25m 2k 0 0 0)
vinn eln ecm sin(0 0.25m 2k 0 0 180)

.save v(outp) v(outn) v(elp) v(eln) v(vdd)

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.3m 0 50n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
let supply = v(vdd)
wrdata psrr.dat out in supply
.endc
.end
