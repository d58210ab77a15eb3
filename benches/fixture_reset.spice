* channel core held in reset, for .op and .ac

* PH1 and PH2 on, PN1, PN2, PO1 and PO2 off, RST high: the OTA is a
* unity-gain buffer through the reset switches and chopper_out is open
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 {vdd}
vph2b ph2b 0 0
vpn1 pn1 0 0
vpn1b pn1b 0 {vdd}
vpn2 pn2 0 0
vpn2b pn2b 0 {vdd}
vpo1 po1 0 0
vpo1b po1b 0 {vdd}
vpo2 po2 0 0
vpo2b po2b 0 {vdd}
vreset rst 0 {vdd}

vsupply vdd 0 {vdd}
ibias ibias 0 1u

* input pads and output loads
cpadp inp 0 0.5p
cpadn inn 0 0.5p
cloadp outp 0 1p
cloadn outn 0 1p
