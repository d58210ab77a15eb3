* batchopexg tran_offset: both inputs at the same level
.include spice/batchopexg.spice
.include benches/channel_fixture.spice

* every transient starts from a 10 us supply ramp, the way the chip powers up,
* so that reset sets the state
vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm 0
vinn eln ecm 0

.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 20n 400u 0 50n uic
let out = v(outp) - v(outn)
wrdata tran_offset.dat out
.endc
.end
