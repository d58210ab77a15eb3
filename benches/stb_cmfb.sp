* batchopexg stb_cmfb: common-mode loop gain, broken at CMC
.include benches/static_phases.spice

vsupply vdd 0 {vdd}
vinp elp 0 {vdd/2}
vinn eln 0 {vdd/2}
relectp elp inp 10k
relectn eln inn 10k

xchopin inp inn ap an xp xn ph1 ph1b ph2 ph2b 0 0 0 vdd 0 chopper_in
xcaps ap an xp xn yp yn rst prb vdd 0 cap_network
xota xp xn yp yn cmco ibias bn prb biasok vcm vdd 0 ota
xcmfb yp yn cmc bn vcm vdd 0 cmfb

* series injection into the control input, a gate node
vbreak cmco cmc dc 0 ac 1

xchopout yp yn zp zn ph1 ph1b ph2 ph2b vdd 0 chopper_out
xlowpass zp zn outp outn 0 lowpass
cloadp outp 0 1p
cloadn outn 0 1p

* the split pseudo-resistors let .op settle with the inputs far from VOCM, so
* the operating point is started near the one that reset leaves in the chip
.nodeset v(prb)={0.55*vdd-0.2} v(yp)={0.55*vdd} v(yn)={0.55*vdd} v(xcaps.gaten)={0.55*vdd-0.2} v(xcaps.gatep)={0.55*vdd-0.2} v(xcaps.midn)={0.55*vdd} v(xcaps.midp)={0.55*vdd}
+ v(xp)={0.55*vdd} v(xn)={0.55*vdd}

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 100 1g
let loop = -v(cmc) / v(cmco)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata stb_cmfb.dat loop_re loop_im
.endc
.end
