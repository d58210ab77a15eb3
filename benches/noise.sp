* batchopexg noise: unchopped closed loop, input-referred, electrodes noiseless
.include spice/batchopexg.spice
.include benches/fixture_static.spice

vcommon cm 0 {vdd/2}
vdiff elp cm dc 0 ac 1
relectp elp inp 10k noisy=0
relectn cm inn 10k noisy=0
xdut inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 0 0
+ xp xn xp xn yp yn cmc cmc vdd 0 batchopexg_core

* referred from the OTA outputs, ahead of the demodulator; the low-pass noise
* adds after it at baseband and is left out of this estimate
.control
set wr_singlescale
set wr_vecnames
op
noise v(yp, yn) vdiff dec 20 20k 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
