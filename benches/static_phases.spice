* clock held in PH1 with the feedback reset open

vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vrst rst 0 0
ibias ibias 0 1u
