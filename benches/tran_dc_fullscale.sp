* batchopexg tran_dc_fullscale: 2.5 mV DC, the full input range, through the chopped channel
.include spice/batchopexg.spice
.include benches/channel_fixture.spice

* every transient starts from a 10 us supply ramp, the way the chip powers up,
* so that reset sets the state
vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm 1.25m
vinn eln ecm -1.25m

.save v(outp) v(outn) v(elp) v(eln) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
tran 20n 600u 0 50n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
let idd = -i(vsupply)
wrdata tran_dc_fullscale.dat out in idd
.endc
.end
