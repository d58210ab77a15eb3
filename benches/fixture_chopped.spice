* channel in its chopped bench: electrodes, clock, bias and loads

.subckt chopped_bench ELP ELN INP INN CLK IBIAS OUTP OUTN

* 10 kOhm electrodes, input pads with their ESD and wiring
relectp ELP INP 10k
relectn ELN INN 10k
cpadp INP 0 0.5p
cpadn INN 0 0.5p

* 50 kHz clock through 1 kOhm, 2 ns edges
vclock clock 0 pulse(0 {vdd} 5u 2n 2n 9.998u 20u)
rclock clock CLK 1k

* bias current comes up with the supply
ibias IBIAS 0 pwl(0 0 10u 1u)

cloadp OUTP 0 1p
cloadn OUTN 0 1p

.ends chopped_bench

* The electrode common mode rises with the supply, because the body is biased
* from the chip. Inputs held above a ramping VDD also stall the solver.
vcommon_ramp ecm 0 pwl(0 0 10u {vdd/2})
