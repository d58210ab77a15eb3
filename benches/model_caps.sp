* batchopexg model_caps: Cin, Cfb, the total at the OTA inputs, the pseudo-resistors and the electrode time constant
.include spice/batchopexg.spice
.include benches/fixture_static.spice

* electrodes, driven differentially in the first run
vinp elp 0 dc {vdd/2} ac 0.5
vinn eln 0 dc {vdd/2} ac -0.5
relectp elp inp 10k
relectn eln inn 10k

* OTA inputs and outputs held at AC through 1 F; the current into the inputs
* is read in vxp and vxn, and each pair drives its node in its own run
vxp xdrivep 0 dc 0 ac 0
vxn xdriven 0 dc 0 ac 0
cxp xdrivep xp 1
cxn xdriven xn 1
vyp ydrivep 0 dc 0 ac 0
vyn ydriven 0 dc 0 ac 0
cyp ydrivep yp 1
cyn ydriven yn 1

xdut inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 0 0
+ xp xn xp xn yp yn cmc cmc vdd 0 batchopexg_core

.control
set wr_singlescale
set wr_vecnames
op

ac dec 1 1k 100k
let current_re = real(i(vxp) - i(vxn))
let current_im = imag(i(vxp) - i(vxn))
wrdata model_caps_input.dat current_re current_im

alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vyp[acmag] = 0.5
alter @vyn[acmag] = -0.5
ac dec 1 1k 100k
let current_re = real(i(vxp) - i(vxn))
let current_im = imag(i(vxp) - i(vxn))
wrdata model_caps_feedback.dat current_re current_im

alter @vyp[acmag] = 0
alter @vyn[acmag] = 0
alter @vxp[acmag] = 0.5
alter @vxn[acmag] = -0.5
ac dec 1 1k 100k
let current_re = real(i(vxp) - i(vxn))
let current_im = imag(i(vxp) - i(vxn))
wrdata model_caps_total.dat current_re current_im
.endc
.end
