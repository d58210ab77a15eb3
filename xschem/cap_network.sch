v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cin: N = 104 units, set from the tt channel run for 40.0 dB. Separate instances, so each unit draws its own mismatch} -120 -300 0 0 0.3 0.3 {}
T {top plate (c0, MIM over Metal5) on XP/XN; the Metal5 bottom plate carries the substrate parasitic and goes to the driven side} -120 -270 0 0 0.2 0.2 {}
T {Cfb: one unit, same plate rule} 300 -300 0 0 0.3 0.3 {}
T {pseudo-resistor in two halves of l=0.75u, 2.2 to 4.9 GOhm at 10 mV with PRB from the ota replica (two l=1u halves read up to 6.1 GOhm at ss_hot)} 600 -300 0 0 0.3 0.3 {}
T {the Y-side gate rides on Y through one unit, so its VSG stays put when Y swings and the current no longer grows with the output} 600 -270 0 0 0.2 0.2 {}
T {reset switch sized at ss_cold, where body effect leaves about 0.1 V of overdrive. Ron 0.64 MOhm keeps the input common mode settling near 3 us, while the gate leakage stays below 1 pA at ff_cold} 900 -300 0 0 0.3 0.3 {}
T {wire loads: AP/AN bottom-plate array, XP/XN top-plate route, YP/YN route to ota, gate node route} -120 240 0 0 0.3 0.3 {}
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
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1[103:0] model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=XP}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=AP}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C2[103:0] model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=XN}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=AN}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C3 model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=XP}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=YN}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C4 model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l7 lab=XN}
C {lab_pin.sym} 400 130 0 0 {name=l8 lab=YP}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=M1 l=0.75u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=MIDN}
C {lab_pin.sym} 720 -70 0 1 {name=l10 lab=XP}
C {lab_pin.sym} 680 -100 0 0 {name=l11 lab=PRB}
C {lab_pin.sym} 720 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 100 0 0 {name=M2 l=0.75u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l13 lab=MIDP}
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
T {gate coupling: one unit, top plate on the gate node} 1500 -300 0 0 0.3 0.3 {}
T {gate set to PRB in reset while Y sits at VOCM. Minimum size keeps the release step on the gate at 2 to 3 mV} 1800 -300 0 0 0.2 0.2 {}
T {gate leakers, one gated each way so the current is odd in the gate swing and the gate does not pump under the square wave. Each has its own source as its body (one well on PRB, one on the gate node), so the pair conducts alike both ways. Minimum size: at ss_cold they carry only 0.6 fA at 10 mV against 4 fA of gate leakage from the Y-side half, while at ff_cold they already pass 1.3 pA, which sets the gate's time constant near 0.3 ms} 2100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M5 l=0.75u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l37 lab=YN}
C {lab_pin.sym} 1320 -70 0 1 {name=l38 lab=MIDN}
C {lab_pin.sym} 1280 -100 0 0 {name=l39 lab=GATEN}
C {lab_pin.sym} 1320 -100 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=M6 l=0.75u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l41 lab=YP}
C {lab_pin.sym} 1320 130 0 1 {name=l42 lab=MIDP}
C {lab_pin.sym} 1280 100 0 0 {name=l43 lab=GATEP}
C {lab_pin.sym} 1320 100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1600 -100 0 0 {name=C11 model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=l45 lab=GATEN}
C {lab_pin.sym} 1600 -70 0 0 {name=l46 lab=YN}
C {sg13g2_pr/cap_cmim.sym} 1600 100 0 0 {name=C12 model=cap_cmim w=5.15e-6 l=5.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 0 {name=l47 lab=GATEP}
C {lab_pin.sym} 1600 130 0 0 {name=l48 lab=YP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -100 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l49 lab=GATEN}
C {lab_pin.sym} 1920 -70 0 1 {name=l50 lab=PRB}
C {lab_pin.sym} 1880 -100 0 0 {name=l51 lab=RST}
C {lab_pin.sym} 1920 -100 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l53 lab=GATEP}
C {lab_pin.sym} 1920 130 0 1 {name=l54 lab=PRB}
C {lab_pin.sym} 1880 100 0 0 {name=l55 lab=RST}
C {lab_pin.sym} 1920 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l57 lab=GATEN}
C {lab_pin.sym} 2220 -70 0 1 {name=l58 lab=PRB}
C {lab_pin.sym} 2180 -100 0 0 {name=l59 lab=PRB}
C {lab_pin.sym} 2220 -100 0 1 {name=l60 lab=PRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l61 lab=GATEP}
C {lab_pin.sym} 2220 130 0 1 {name=l62 lab=PRB}
C {lab_pin.sym} 2180 100 0 0 {name=l63 lab=PRB}
C {lab_pin.sym} 2220 100 0 1 {name=l64 lab=PRB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -100 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l65 lab=PRB}
C {lab_pin.sym} 2520 -70 0 1 {name=l66 lab=GATEN}
C {lab_pin.sym} 2480 -100 0 0 {name=l67 lab=GATEN}
C {lab_pin.sym} 2520 -100 0 1 {name=l68 lab=GATEN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 100 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l69 lab=PRB}
C {lab_pin.sym} 2520 130 0 1 {name=l70 lab=GATEP}
C {lab_pin.sym} 2480 100 0 0 {name=l71 lab=GATEP}
C {lab_pin.sym} 2520 100 0 1 {name=l72 lab=GATEP}
C {capa.sym} 500 350 0 0 {name=C13 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 500 320 0 0 {name=l73 lab=GATEN}
C {lab_pin.sym} 500 380 0 0 {name=l74 lab=VSS}
C {capa.sym} 600 350 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 320 0 0 {name=l75 lab=GATEP}
C {lab_pin.sym} 600 380 0 0 {name=l76 lab=VSS}
