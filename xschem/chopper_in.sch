v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper_in: input modulator and test injection} 0 -500 0 0 0.5 0.5 {}
T {PH1 and PH2 switch INP, PN1 and PN2 switch INN. The INN side has phases of its own, off in reset, so no DC path joins the electrodes} 0 -440 0 0 0.3 0.3 {}
T {equal W, so its overlap
feedthrough cancels the NMOS} 20 40 0 0 0.2 0.2 {}
T {Ron <= 1.8k at ss_cold mid-rail
together with the PMOS} 350 40 0 0 0.2 0.2 {}
T {test injection} 1840 -350 0 0 0.3 0.3 {}
T {one Cu each,
the same unit as Cfb} 2270 20 0 0 0.2 0.2 {}
T {40 fF settles
in under 1 ns} 2150 130 0 0 0.2 0.2 {}
T {minimum
inverter} 1850 180 0 0 0.2 0.2 {}
C {ipin.sym} 0 -140 0 0 {name=p_inp lab=INP}
C {ipin.sym} 0 -100 0 0 {name=p_inn lab=INN}
C {opin.sym} 1640 100 0 0 {name=p_ap lab=AP}
C {opin.sym} 1640 140 0 0 {name=p_an lab=AN}
C {iopin.sym} 2260 -180 0 1 {name=p_xp lab=XP}
C {iopin.sym} 2540 -180 0 0 {name=p_xn lab=XN}
C {ipin.sym} 0 200 0 0 {name=p_ph1 lab=PH1}
C {ipin.sym} 0 -200 0 0 {name=p_ph1b lab=PH1B}
C {ipin.sym} 0 280 0 0 {name=p_ph2 lab=PH2}
C {ipin.sym} 0 -280 0 0 {name=p_ph2b lab=PH2B}
C {ipin.sym} 0 240 0 0 {name=p_pn1 lab=PN1}
C {ipin.sym} 0 -240 0 0 {name=p_pn1b lab=PN1B}
C {ipin.sym} 0 320 0 0 {name=p_pn2 lab=PN2}
C {ipin.sym} 0 -320 0 0 {name=p_pn2b lab=PN2B}
C {ipin.sym} 1840 -120 0 0 {name=p_injp lab=INJP}
C {ipin.sym} 2960 -120 0 1 {name=p_injn lab=INJN}
C {ipin.sym} 2340 -300 0 0 {name=p_vtest lab=VTEST}
C {iopin.sym} 0 -380 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} 0 380 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MS1N l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 2 0 {name=MS1P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MS2N l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 2 0 {name=MS2P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MS3N l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 2 0 {name=MS3P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MS4N l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 2 0 {name=MS4P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2340 -60 0 1 {name=CTP model=cap_cmim w=5.15u l=5.15u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -120 2 1 {name=MTP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 60 0 0 {name=MTP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=MTIPP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 120 0 0 {name=MTIPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2460 -60 0 0 {name=CTN model=cap_cmim w=5.15u l=5.15u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -120 2 0 {name=MTN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 60 0 1 {name=MTN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 0 0 1 {name=MTINP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 120 0 1 {name=MTINN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -380 2820 -380 {}
N 0 380 2820 380 {}
N 0 -140 1040 -140 {}
N 0 -100 1400 -100 {}
N 320 100 1640 100 {}
N 680 140 1640 140 {}
N 0 -200 300 -200 {}
N 0 -240 660 -240 {}
N 0 -280 1020 -280 {}
N 0 -320 1380 -320 {}
N 0 200 340 200 {}
N 0 240 700 240 {}
N 0 280 1060 280 {}
N 0 320 1420 320 {}
N 260 -30 380 -30 {}
N 260 30 380 30 {}
N 260 0 160 0 {}
N 160 0 160 -380 {}
N 380 0 480 0 {}
N 480 0 480 380 {}
N 320 -30 320 -140 {}
N 320 30 320 100 {}
N 300 0 300 -200 {}
N 340 0 340 200 {}
N 620 -30 740 -30 {}
N 620 30 740 30 {}
N 620 0 520 0 {}
N 520 0 520 -380 {}
N 740 0 840 0 {}
N 840 0 840 380 {}
N 680 -30 680 -100 {}
N 680 30 680 140 {}
N 660 0 660 -240 {}
N 700 0 700 240 {}
N 980 -30 1100 -30 {}
N 980 30 1100 30 {}
N 980 0 880 0 {}
N 880 0 880 -380 {}
N 1100 0 1200 0 {}
N 1200 0 1200 380 {}
N 1040 -30 1040 -140 {}
N 1040 30 1040 140 {}
N 1020 0 1020 -280 {}
N 1060 0 1060 280 {}
N 1340 -30 1460 -30 {}
N 1340 30 1460 30 {}
N 1340 0 1240 0 {}
N 1240 0 1240 -380 {}
N 1460 0 1560 0 {}
N 1560 0 1560 380 {}
N 1400 -30 1400 -100 {}
N 1400 30 1400 100 {}
N 1380 0 1380 -320 {}
N 1420 0 1420 320 {}
N 2140 -90 2140 30 {}
N 2140 -30 2340 -30 {}
N 2340 -90 2340 -180 {}
N 2340 -180 2260 -180 {}
N 2140 -150 2140 -240 {}
N 2140 -240 2660 -240 {}
N 2400 -240 2400 -300 {}
N 2400 -300 2340 -300 {}
N 2140 -120 2240 -120 {}
N 2140 60 2240 60 {}
N 2240 -120 2240 380 {}
N 2140 90 2140 380 {}
N 1840 -120 2100 -120 {}
N 1980 60 2100 60 {}
N 1980 30 1980 90 {}
N 1940 0 1940 120 {}
N 1900 60 1940 60 {}
N 1900 -120 1900 60 {}
N 1980 -30 1980 -380 {}
N 1980 0 2080 0 {}
N 2080 0 2080 -380 {}
N 1980 150 1980 380 {}
N 1980 120 2080 120 {}
N 2080 120 2080 380 {}
N 2660 -90 2660 30 {}
N 2660 -30 2460 -30 {}
N 2460 -90 2460 -180 {}
N 2460 -180 2540 -180 {}
N 2660 -150 2660 -240 {}
N 2660 -120 2560 -120 {}
N 2660 60 2560 60 {}
N 2560 -120 2560 380 {}
N 2660 90 2660 380 {}
N 2960 -120 2700 -120 {}
N 2820 60 2700 60 {}
N 2820 30 2820 90 {}
N 2860 0 2860 120 {}
N 2900 60 2860 60 {}
N 2900 -120 2900 60 {}
N 2820 -30 2820 -380 {}
N 2820 0 2720 0 {}
N 2720 0 2720 -380 {}
N 2820 150 2820 380 {}
N 2820 120 2720 120 {}
N 2720 120 2720 380 {}
