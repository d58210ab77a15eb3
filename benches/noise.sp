* batchopexg noise: unchopped closed loop, input-referred, electrodes noiseless
.include benches/static_phases.spice

vsupply vdd 0 {vdd}
vcommon cm 0 {vdd/2}
vdiff elp cm dc 0 ac 1
relectp elp inp 10k noisy=0
relectn cm inn 10k noisy=0

xchopin inp inn ap an xp xn ph1 ph1b ph2 ph2b 0 0 0 vdd 0 chopper_in
xcaps ap an xp xn yp yn rst prb vdd 0 cap_network
xota xp xn yp yn cmc ibias bn prb biasok vcm vdd 0 ota
xcmfb yp yn cmc bn vcm vdd 0 cmfb
xchopout yp yn zp zn ph1 ph1b ph2 ph2b vdd 0 chopper_out
xlowpass zp zn outp outn 0 lowpass
cloadp outp 0 1p
cloadn outn 0 1p

* the split pseudo-resistors let .op settle with the inputs far from VOCM, so
* the operating point is started near the one that reset leaves in the chip
.nodeset v(prb)={0.55*vdd-0.2} v(yp)={0.55*vdd} v(yn)={0.55*vdd} v(xcaps.gaten)={0.55*vdd-0.2} v(xcaps.gatep)={0.55*vdd-0.2} v(xcaps.midn)={0.55*vdd} v(xcaps.midp)={0.55*vdd}
+ v(xp)={0.55*vdd} v(xn)={0.55*vdd}

* referred from the OTA outputs, ahead of the low-pass, because the chopped
* circuit demodulates there and the low-pass's own noise stays at baseband
.control
set wr_singlescale
set wr_vecnames
noise v(yp,yn) vdiff dec 20 20k 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
