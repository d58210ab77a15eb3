* batchopexg cell_chopper_in: on-resistance of one input switch at mid-supply, PH1 on
vsupply vdd 0 {vdd}
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vpn1 pn1 0 0
vpn1b pn1b 0 {vdd}
vpn2 pn2 0 0
vpn2b pn2b 0 {vdd}

* 1 uA through the INP to AP switch at mid-supply
vinp inp 0 {vdd/2}
iap ap 0 1u
vinn inn 0 {vdd/2}
ran an 0 1g
vxp xp 0 {0.55*vdd}
vxn xn 0 {0.55*vdd}

xdut inp inn ap an xp xn ph1 ph1b ph2 ph2b pn1 pn1b pn2 pn2b 0 0 0 vdd 0 chopper_in

.control
op
let ron = (v(inp) - v(ap)) / 1u / 1k
echo "ron_kohm = $&ron"
.endc
.end
