* channel in its bench: electrodes, clock, bias and loads

* electrode common mode, which rises with the supply because the body is biased
* from the chip; inputs above a ramping VDD also stall the solver
vcommon_ramp ecm 0 pwl(0 0 10u {vdd/2})

* 10 kOhm electrodes from the sources at elp and eln
relectp elp inp 10k
relectn eln inn 10k

* input pads with their ESD and wiring
cpadp inp 0 0.5p
cpadn inn 0 0.5p

* 50 kHz clock through 1 kOhm, 2 ns edges
vclock clock 0 pulse(0 {vdd} 5u 2n 2n 9.998u 20u)
rclock clock clk 1k

* bias current comes up with the supply
ibias ibias 0 pwl(0 0 10u 1u)
vtest vtest 0 0
vinjp injp 0 0
vinjn injn 0 0

xdut inp inn outp outn clk en ibias vtest injp injn vdd 0 batchopexg

cloadp outp 0 1p
cloadn outn 0 1p
