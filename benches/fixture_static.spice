* channel core with its choppers held in one phase, for .op, .ac and .noise

* clock held: PH1, PN1 and PO1 on, PH2, PN2 and PO2 off; reset released
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vpn1 pn1 0 {vdd}
vpn1b pn1b 0 0
vpn2 pn2 0 0
vpn2b pn2b 0 {vdd}
vpo1 po1 0 {vdd}
vpo1b po1b 0 0
vpo2 po2 0 0
vpo2b po2b 0 {vdd}
vreset rst 0 0

vsupply vdd 0 {vdd}
ibias ibias 0 1u

* input pads and output loads
cpadp inp 0 0.5p
cpadn inn 0 0.5p
cloadp outp 0 1p
cloadn outn 0 1p

* DC holds on the GOhm nodes, as the reset switches hold them: each OTA input
* to the opposite output, and each coupled gate to PRB, through 1 mS behind
* 1 GH. ngspice's .op does not converge reliably on those nodes alone. At DC
* this is the state that reset leaves; above 1 Hz the holds are open, so loop
* gain and noise are those of the running loop.
.param hold=1m
lholdp yn holdp 1g
bholdp holdp xp i = {hold} * (v(holdp) - v(xp))
lholdn yp holdn 1g
bholdn holdn xn i = {hold} * (v(holdn) - v(xn))
lholdgp xdut.prb holdgp 1g
bholdgp holdgp xdut.xcaps.gatep i = {hold} * (v(holdgp) - v(xdut.xcaps.gatep))
lholdgn xdut.prb holdgn 1g
bholdgn holdgn xdut.xcaps.gaten i = {hold} * (v(holdgn) - v(xdut.xcaps.gaten))
