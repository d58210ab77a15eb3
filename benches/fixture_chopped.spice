* channel in its chopped bench: electrodes, clock, bias and loads

* KLU in place of Sparse: 8% less time in a transient of the channel, the
* same figures (doc/design_notes.rst). The static benches keep Sparse, since
* ngspice's noise analysis takes no KLU.
.option klu

.subckt chopped_bench ELP ELN INP INN CLK IBIAS OUTP OUTN

* 10 kOhm electrodes, input pads with their ESD and wiring
relectp ELP INP 10k
relectn ELN INN 10k
cpadp INP 0 0.5p
cpadn INN 0 0.5p

* 50 kHz clock through 1 kOhm, 2 ns edges. Every time is a whole number of
* 2^-30 s (period 21475, delay 5120, edges 2), 15 ppm from 20 us: with 5 us
* and 20 us, the pulse source's rounding set a breakpoint one ulp after some
* rising edges (545 us, 625 us) and the run stopped there, timestep too small.
vclock clock 0 pulse(0 {vdd} 4.76837158203125e-06 1.862645149230957e-09 1.862645149230957e-09
+ 9.99821349978447e-06 2.00001522898674e-05)
rclock clock CLK 1k

* bias current comes up with the supply
ibias IBIAS 0 pwl(0 0 10u 1u)

cloadp OUTP 0 1p
cloadn OUTN 0 1p

.ends chopped_bench

* The electrode common mode rises with the supply, because the body is biased
* from the chip. Inputs held above a ramping VDD also stall the solver.
vcommon_ramp ecm 0 pwl(0 0 10u {vdd/2})
