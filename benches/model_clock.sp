* batchopexg model_clock: chopper phases of clock_gen, loaded by both choppers
.include benches/fixture_chopped.spice

vsupply vdd 0 {vdd}
xbench ecm ecm inp inn clk 0 mid mid chopped_bench

* the choppers on their phase lines; signal nodes, the bench outputs and the
* bias current at mid-supply or ground
vmid mid 0 {vdd/2}
xchopin inp inn mid mid mid mid ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b 0 0 0 vdd 0 chopper_in
xchopout mid mid mid mid po1 po1b po2 po2b vdd 0 chopper_out
xclock clk rst ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b vdd 0 clock_gen

* reset released from the start, through the buffer the channel logic drives RST with
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
xtie low vdd 0 sg13g2_tielo
xbuffer rst low vdd 0 sg13g2_buf_2

.save v(ph1) v(ph2) v(pn1) v(pn2) v(po1) v(po2) v(xclock.reset)

.control
set wr_singlescale
set wr_vecnames
tran 1n 50u 0 20n uic
wrdata model_clock.dat v(ph1) v(ph2) v(pn1) v(pn2) v(po1) v(po2) v(xclock.reset)
.endc
.end
