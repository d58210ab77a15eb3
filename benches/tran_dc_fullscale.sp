* batchopexg tran_dc_fullscale: 2.5 mV DC, the full input range
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm 1.25m
vinn eln ecm -1.25m
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(outp) v(outn) v(elp) v(eln) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
tran 20n 600u 0 100n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
let idd = -i(vsupply)
wrdata tran_dc_fullscale.dat out in idd
.endc
.end
