* batchopexg model_lowpass: series resistance and capacitance of the demodulator and low-pass
vsupply vdd 0 {vdd}
vpo1 po1 0 {vdd}
vpo1b po1b 0 0
vpo2 po2 0 0
vpo2b po2b 0 {vdd}

* 10 mV across the two legs in series; the outputs are held, and driven
* differentially for the capacitance
vyp yp 0 {vdd/2 + 5m}
vyn yn 0 {vdd/2 - 5m}
voutp outp 0 dc {vdd/2} ac 0.5
voutn outn 0 dc {vdd/2} ac -0.5
cloadp outp 0 1p
cloadn outn 0 1p

xchopout yp yn zp zn po1 po1b po2 po2b vdd 0 chopper_out
xlowpass zp zn outp outn 0 lowpass

.control
op
let leg_current = -i(vyp)
echo "leg_current $&leg_current" > model_lowpass_op.txt
ac lin 1 1k 1k
let output_im = -imag(i(voutp) - i(voutn))
echo "output_im $&output_im" >> model_lowpass_op.txt
.endc
.end
