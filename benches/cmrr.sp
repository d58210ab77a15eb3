* batchopexg cmrr: 100 mVpp common mode at 1 kHz, 1 mVpp differential at 2 kHz
.include spice/batchopexg.spice
.include benches/channel_fixture.spice

* every transient starts from a 10 us supply ramp, the way the chip powers up,
* so that reset sets the state
vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}

* the 2 kHz differential tone sets the gain that the common-mode response is held against
vcommon cm ecm sin(0 50m 1k)
vinp elp cm sin(0 0.25m 2k 0 0 0)
vinn eln cm sin(0 0.25m 2k 0 0 180)

.save v(outp) v(outn) v(elp) v(eln)

* tighter truncation error control: one mismatch sample stopped at a chopper
* edge with 'timestep too small' at the default
.option trtol=1

.control
set wr_singlescale
set wr_vecnames
tran 20n 1.3m 0 50n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
let common = (v(elp) + v(eln)) / 2
wrdata cmrr.dat out in common
.endc
.end
