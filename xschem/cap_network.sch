v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cin: retune N with m, copies share one mismatch draw} -120 -300 0 0 0.3 0.3 {}
T {top plate (c0, MIM over Metal5) on XP/XN; the Metal5 bottom plate carries the substrate parasitic and goes to the driven side} -120 -270 0 0 0.2 0.2 {}
T {Cfb: one unit, same plate rule} 300 -300 0 0 0.3 0.3 {}
T {pseudo-resistor, 2 to 5 GOhm for VSG within about 15 mV of the 3 GOhm point, so PRB must track the replica closely} 600 -300 0 0 0.3 0.3 {}
T {reset switch sized at ss_cold, where body effect leaves about 0.1 V of overdrive. Ron 0.64 MOhm keeps the input common mode settling near 3 us, while the gate leakage stays below 1 pA at ff_cold} 900 -300 0 0 0.3 0.3 {}
T {wire loads: AP/AN bottom-plate array, XP/XN top-plate route, YP/YN route to ota} -120 240 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=AP}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=AN}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=XP}
C {iopin.sym} -300 -340 0 0 {name=p4 lab=XN}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=YP}
C {iopin.sym} -300 -300 0 0 {name=p6 lab=YN}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=RST}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=PRB}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1 model=cap_cmim w=5.15e-6 l=5.15e-6 m=105 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=AP}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C2 model=cap_cmim w=5.15e-6 l=5.15e-6 m=105 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=XN}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=AN}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C3 model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=YN}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C4 model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l7 lab=XN}
C {lab_pin.sym} 400 130 0 0 {name=l8 lab=YP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=YN}
C {lab_pin.sym} 720 -70 0 1 {name=l10 lab=XP}
C {lab_pin.sym} 680 -100 0 0 {name=l11 lab=PRB}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M2 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l13 lab=YP}
C {lab_pin.sym} 720 130 0 1 {name=l14 lab=XN}
C {lab_pin.sym} 680 100 0 0 {name=l15 lab=PRB}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l17 lab=YN}
C {lab_pin.sym} 1020 -70 0 1 {name=l18 lab=XP}
C {lab_pin.sym} 980 -100 0 0 {name=l19 lab=RST}
C {lab_pin.sym} 1020 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l21 lab=YP}
C {lab_pin.sym} 1020 130 0 1 {name=l22 lab=XN}
C {lab_pin.sym} 980 100 0 0 {name=l23 lab=RST}
C {lab_pin.sym} 1020 100 0 1 {name=l24 lab=VSS}
C {capa.sym} -100 350 0 0 {name=C5 m=1 value=45f lvs_ignore=open}
C {lab_pin.sym} -100 320 0 0 {name=l25 lab=AP}
C {lab_pin.sym} -100 380 0 0 {name=l26 lab=VSS}
C {capa.sym} 0 350 0 0 {name=C6 m=1 value=45f lvs_ignore=open}
C {lab_pin.sym} 0 320 0 0 {name=l27 lab=AN}
C {lab_pin.sym} 0 380 0 0 {name=l28 lab=VSS}
C {capa.sym} 100 350 0 0 {name=C7 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 100 320 0 0 {name=l29 lab=XP}
C {lab_pin.sym} 100 380 0 0 {name=l30 lab=VSS}
C {capa.sym} 200 350 0 0 {name=C8 m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 200 320 0 0 {name=l31 lab=XN}
C {lab_pin.sym} 200 380 0 0 {name=l32 lab=VSS}
C {capa.sym} 300 350 0 0 {name=C9 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 300 320 0 0 {name=l33 lab=YP}
C {lab_pin.sym} 300 380 0 0 {name=l34 lab=VSS}
C {capa.sym} 400 350 0 0 {name=C10 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 400 320 0 0 {name=l35 lab=YN}
C {lab_pin.sym} 400 380 0 0 {name=l36 lab=VSS}
