* batchopexg stb_ota: differential loop gain, broken at the OTA inputs
.include benches/static_phases.spice

vsupply vdd 0 {vdd}
vinp elp 0 {vdd/2}
vinn eln 0 {vdd/2}
relectp elp inp 10k
relectn eln inn 10k

xchopin inp inn ap an xpc xnc ph1 ph1b ph2 ph2b 0 0 0 vdd 0 chopper_in
xcaps ap an xpc xnc yp yn rst prb vdd 0 cap_network

* series injection into the gates, which load the break far less than Cin does
vbreakp xpo xpc dc 0 ac 0.5
vbreakn xno xnc dc 0 ac -0.5

xota xpo xno yp yn cmc ibias bn prb biasok vcm vdd 0 ota
xcmfb yp yn cmc bn vcm vdd 0 cmfb
xchopout yp yn zp zn ph1 ph1b ph2 ph2b vdd 0 chopper_out
xlowpass zp zn outp outn 0 lowpass
cloadp outp 0 1p
cloadn outn 0 1p

* the split pseudo-resistors let .op settle with the inputs far from VOCM, so
* the operating point is started near the one that reset leaves in the chip
.nodeset v(prb)={0.55*vdd-0.2} v(yp)={0.55*vdd} v(yn)={0.55*vdd} v(xcaps.gaten)={0.55*vdd-0.2} v(xcaps.gatep)={0.55*vdd-0.2} v(xcaps.midn)={0.55*vdd} v(xcaps.midp)={0.55*vdd}
+ v(xpc)={0.55*vdd} v(xnc)={0.55*vdd} v(xpo)={0.55*vdd} v(xno)={0.55*vdd}

.control
set wr_singlescale
set wr_vecnames
op
let input_cm = (v(xpo) + v(xno)) / 2 - v(vcm)
let output_diff = v(yp) - v(yn)
echo "input_cm $&input_cm" > stb_ota_op.txt
echo "output_diff $&output_diff" >> stb_ota_op.txt
ac dec 20 100 1g
let loop = -(v(xpc) - v(xnc)) / (v(xpo) - v(xno))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stb_ota.dat loop_re loop_im
.endc
.end
