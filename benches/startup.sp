* batchopexg startup: supply ramp with 2.5 mV in, EN rising later and EN tied high
.include spice/batchopexg.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vclock clock 0 pulse(0 {vdd} 5u 2n 2n 9.998u 20u)
* electrode common mode rises with the supply
vcommon_ramp ecm 0 pwl(0 0 10u {vdd/2})
vinp elp ecm 1.25m
vinn eln ecm -1.25m

* case 1: EN rises at 50 us
venable late 0 pwl(0 0 50u 0 50.002u {vdd})
rclock1 clock clk1 1k
relectp1 elp inp1 10k
relectn1 eln inn1 10k
ibias1 ibias1 0 pwl(0 0 10u 1u)
xlate inp1 inn1 outp1 outn1 clk1 late ibias1 0 0 0 vdd 0 batchopexg
cloadp1 outp1 0 1p
cloadn1 outn1 0 1p

* case 2: EN tied high through the ramp
rclock2 clock clk2 1k
relectp2 elp inp2 10k
relectn2 eln inn2 10k
ibias2 ibias2 0 pwl(0 0 10u 1u)
xtied inp2 inn2 outp2 outn2 clk2 vdd ibias2 0 0 0 vdd 0 batchopexg
cloadp2 outp2 0 1p
cloadn2 outn2 0 1p

.save v(outp1) v(outn1) v(outp2) v(outn2)

.control
set wr_singlescale
set wr_vecnames
tran 20n 600u 0 50n uic
let case_late = v(outp1) - v(outn1)
let case_tied = v(outp2) - v(outn2)
wrdata startup.dat case_late case_tied
.endc
.end
