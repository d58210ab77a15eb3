* batchopexg test_mode: gain through the test injection, then the DC signal path
.include spice/batchopexg.spice
.include benches/fixture_chopped.spice

vsupply vdd 0 pwl(0 0 10u {vdd})
venable en 0 {vdd}
vtest vtest 0 pwl(0 0 10u 0.1)

* inputs shorted through the fixture's 10 kOhm, then 1 mV DC from 804.87 us
vinp elp ecm pwl(0 0 804.87u 0 804.872u 0.5m)
vinn eln ecm pwl(0 0 804.87u 0 804.872u -0.5m)

* The tester moves TEN and TDI 100 ns after a falling CLK edge. With TEN
* rising at 14.87 us, slots end at 204.77 us and every 160 us after that.
* Slot 1 holds minus (1 10 0000 0), slot 2 is idle and slot 3 holds plus
* (1 01 0000 0). TEN falls as the DC input arrives, which moves the output
* by less than 2 mV.
vten ten 0 pwl(0 0 14.87u 0 14.872u {vdd} 804.87u {vdd} 804.872u 0)
vtdi tdi 0 pwl(0 0 54.87u 0 54.872u {vdd} 94.87u {vdd} 94.872u 0
+ 374.87u 0 374.872u {vdd} 394.87u {vdd} 394.872u 0 414.87u 0 414.872u {vdd} 434.87u {vdd} 434.872u 0)

xbench elp eln inp inn clk ibias outp outn chopped_bench
xdut inp inn outp outn clk en ibias vtest ten tdi tdo vdd 0 batchopexg

* one Cin unit on its own, charged at 1 V/us, so that C = -i(vunit) * 1 us
vunit unit 0 pwl(0 0 1u 1)
xunit unit 0 cap_cmim w=5.15e-6 l=5.15e-6

.save v(outp) v(outn) v(elp) v(eln) v(tdo) v(vdd) v(vtest) i(vunit)

.control
set wr_singlescale
set wr_vecnames
tran 20n 984u 0 100n uic
let out = v(outp) - v(outn)
let in = v(elp) - v(eln)
let tdo = v(tdo)
let supply = v(vdd)
let test = v(vtest)
let unit_cap = -i(vunit) * 1e-6
wrdata test_mode.dat out in tdo supply test unit_cap
.endc
.end
