* batchopexg cell_ota: DC gain of the ota alone, outputs loaded as in the channel
vsupply vdd 0 {vdd}
ibias ibias 0 1u
vcm vcm 0 {0.55*vdd}

* input common mode at VCM, 0.5 mV differential drive at 10 Hz through 1 F
vinp drivep vcm dc 0 ac 0.5
vinn driven vcm dc 0 ac -0.5
cdrivep drivep xp 1
cdriven driven xn 1

* DC feedback from each output to the opposite input through 1 GH, open at 10 Hz
lfbp yn xp 1g
lfbn yp xn 1g

* a bench common-mode loop in place of cmfb: CMC rises with the output common mode
bcmc cmc 0 v = 0.75 + 10 * ((v(yp) + v(yn)) / 2 - 0.55 * {vdd})

* load of the channel: Cfb, cmfb input and chopper_out
cloadp yp 0 100f
cloadn yn 0 100f

xdut xp xn yp yn cmc ibias bn prb biasok vcm vdd 0 ota

.control
op
ac dec 10 10 100
let gain = db((v(yp) - v(yn)) / (v(xp) - v(xn)))
meas ac a0_db find gain at=10
.endc
.end
