* common-mode loop gain at CMC by double injection, for stb_cmfb and stb_cmfb_reset

* Double injection at the break: a series voltage, then a shunt current into
* the gate side. CMC is the high-impedance cmfb output and the OTA gates load
* it with about 1 pF, so a voltage injection alone overstates the margin.
vbreak cmcg cmc dc 0 ac 1
iinject 0 cmcg dc 0 ac 0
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
wrdata stb_cmfb.dat tv_re tv_im ti_re ti_im
.endc
