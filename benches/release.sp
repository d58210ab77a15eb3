* batchopexg release: the first 150 us with the inputs shorted, and the phases around the release of reset
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vinp elp ecm 0
vinn eln ecm 0
xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias 0 0 0 tdo vdd 0 batchopexg

.save v(xdut.rst) v(xdut.xchannel.ph1) v(xdut.xchannel.ph2) v(xdut.xchannel.pn1) v(xdut.xchannel.pn2)
+ v(xdut.xchannel.po1) v(xdut.xchannel.po2)

.control
set wr_singlescale
set wr_vecnames
tran 20n 150u 0 100n uic
let rst = v(xdut.rst)
let ph1 = v(xdut.xchannel.ph1)
let ph2 = v(xdut.xchannel.ph2)
let pn1 = v(xdut.xchannel.pn1)
let pn2 = v(xdut.xchannel.pn2)
let po1 = v(xdut.xchannel.po1)
let po2 = v(xdut.xchannel.po2)
wrdata release.dat rst ph1 ph2 pn1 pn2 po1 po2
.endc
.end
