* batchopexg stb_cmfb_reset: common-mode loop gain in reset, broken at CMC
.include spice/batchopexg.spice
.include benches/fixture_reset.spice

vinp elp 0 {vdd/2}
vinn eln 0 {vdd/2}
relectp elp inp 10k
relectn eln inn 10k

xdut inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 0 0
+ xp xn xp xn yp yn cmc cmcg vdd 0 batchopexg_core
.include benches/cmfb_loop.spice
.end
