* batchopexg startup: supply ramp with 2.5 mV in, EN rising later and EN tied high
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
vinp elp ecm 1.25m
vinn eln ecm -1.25m

* EN rising at 50 us
venable late 0 pwl(0 0 50u 0 50.002u {vdd})
xbench1 elp eln inp1 inn1 clk1 ibias1 outp1 outn1 chopped_bench
xlate inp1 inn1 outp1 outn1 clk1 rst1 biasok1 ibias1 0 injp1 injn1 vdd 0 batchopexg_channel

* EN tied high through the ramp
xbench2 elp eln inp2 inn2 clk2 ibias2 outp2 outn2 chopped_bench
xtied inp2 inn2 outp2 outn2 clk2 rst2 biasok2 ibias2 0 injp2 injn2 vdd 0 batchopexg_channel

* one logic instance for both channels, since a deck holds one d_cosim instance
xlogic clk1 late biasok1 0 0 tdo1 injp1 injn1 rst1 clk2 vdd biasok2 0 0 tdo2 injp2 injn2 rst2 vdd 0
+ channel_logic_pair

.save v(outp1) v(outn1) v(outp2) v(outn2)

.control
set wr_singlescale
set wr_vecnames
tran 20n 600u 0 100n uic
let case_late = v(outp1) - v(outn1)
let case_tied = v(outp2) - v(outn2)
wrdata startup.dat case_late case_tied
.endc
.end
