* batchopexg stb_cmfb_reset: common-mode loop gain in reset, broken at CMC
.include spice/batchopexg.spice
.include benches/fixture_reset.spice

vinp elp 0 {vdd/2}
vinn eln 0 {vdd/2}
relectp elp inp 10k
relectn eln inn 10k

* Double injection at the break: a series voltage, then a shunt current into
* the gate side. CMC is the high-impedance cmfb output and the OTA gates load
* it with about 1 pF, so a voltage injection alone overstates the margin.
vbreak cmcg cmc dc 0 ac 1
iinject 0 cmcg dc 0 ac 0
xdut inp inn outp outn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b po1 po1b po2 po2b rst biasok ibias 0 0 0
+ xp xn xp xn yp yn cmc cmcg vdd 0 batchopexg_core

.control
set wr_singlescale
set wr_vecnames
op
ac dec 20 100 1g
let voltage_loop = -v(cmc) / v(cmcg)
let tv_re = real(voltage_loop)
let tv_im = imag(voltage_loop)

* current into the cmfb output over current into the gates
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 100 1g
let current_loop = i(vbreak) / (1 - i(vbreak))

let tv_re = ac1.tv_re
let tv_im = ac1.tv_im
let ti_re = real(current_loop)
let ti_im = imag(current_loop)
wrdata stb_cmfb_reset.dat tv_re tv_im ti_re ti_im
.endc
.end
