* batchopexg stb_ota: differential loop gain, broken at the OTA inputs
.include spice/batchopexg.spice
.include benches/fixture_static.spice

vinp elp 0 {vdd/2}
vinn eln 0 {vdd/2}
relectp elp inp 10k
relectn eln inn 10k

* series injection into the gates, which load the break far less than Cin does
vbreakp xpg xp dc 0 ac 0.5
vbreakn xng xn dc 0 ac -0.5
xdut inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 0 0
+ xp xn xpg xng yp yn cmc cmc vdd 0 batchopexg_core

.control
set wr_singlescale
set wr_vecnames
op
let input_cm = (v(xpg) + v(xng)) / 2 - v(xdut.vcm)
let output_diff = v(yp) - v(yn)
let hold_p = i(lholdp)
let hold_n = i(lholdn)
echo "input_cm $&input_cm" > stb_ota_op.txt
echo "output_diff $&output_diff" >> stb_ota_op.txt
echo "hold_p $&hold_p" >> stb_ota_op.txt
echo "hold_n $&hold_n" >> stb_ota_op.txt
ac dec 20 100 1g
let loop = -(v(xp) - v(xn)) / (v(xpg) - v(xng))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stb_ota.dat loop_re loop_im
.endc
.end
