* batchopexg stb_cmfb: common-mode loop gain, broken at CMC
.include spice/batchopexg.spice
.include benches/fixture_static.spice

vinp elp 0 {vdd/2}
vinn eln 0 {vdd/2}
relectp elp inp 10k
relectn eln inn 10k

* series injection into the control input, a gate node
vbreak cmcg cmc dc 0 ac 1
xdut inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 0 0
+ xp xn xp xn yp yn cmc cmcg vdd 0 batchopexg_core

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 100 1g
let loop = -v(cmc) / v(cmcg)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stb_cmfb.dat loop_re loop_im
.endc
.end
