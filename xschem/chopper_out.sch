v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chopper_out: output demodulator} 0 -400 0 0 0.5 0.5 {}
T {PH1 passes YP to ZP and YN to ZN, PH2 crosses them over} 0 -350 0 0 0.3 0.3 {}
T {PMOS as wide as the NMOS,
so that their feedthrough cancels} 20 50 0 0 0.2 0.2 {}
T {Ron 9.4k at ss_cold,
3% of the low-pass R} 350 50 0 0 0.2 0.2 {}
T {estimated wire loads} 1740 140 0 0 0.2 0.2 {}
C {iopin.sym} 0 -140 0 1 {name=p_yp lab=YP}
C {iopin.sym} 0 -100 0 1 {name=p_yn lab=YN}
C {iopin.sym} 1640 100 0 0 {name=p_zp lab=ZP}
C {iopin.sym} 1640 140 0 0 {name=p_zn lab=ZN}
C {ipin.sym} 40 200 0 0 {name=p_ph1 lab=PH1}
C {ipin.sym} 40 -200 0 0 {name=p_ph1b lab=PH1B}
C {ipin.sym} 40 240 0 0 {name=p_ph2 lab=PH2}
C {ipin.sym} 40 -240 0 0 {name=p_ph2b lab=PH2B}
C {iopin.sym} 0 -300 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} 0 300 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MS1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 2 0 {name=MS1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=MS2N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 2 0 {name=MS2P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=MS3N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 2 0 {name=MS3P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MS4N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 2 0 {name=MS4P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {capa.sym} 1780 240 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 1840 240 0 0 {name=CW2 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 1900 240 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 1960 240 0 0 {name=CW4 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
N 0 -300 1240 -300 {}
N 0 300 1960 300 {}
N 0 -140 1040 -140 {}
N 0 -100 1400 -100 {}
N 320 100 1640 100 {}
N 680 140 1640 140 {}
N 40 -200 660 -200 {}
N 40 -240 1380 -240 {}
N 40 200 700 200 {}
N 40 240 1420 240 {}
N 260 -30 380 -30 {}
N 260 30 380 30 {}
N 260 0 160 0 {}
N 160 0 160 -300 {}
N 380 0 480 0 {}
N 480 0 480 300 {}
N 320 -30 320 -140 {}
N 320 30 320 100 {}
N 300 0 300 -200 {}
N 340 0 340 200 {}
N 620 -30 740 -30 {}
N 620 30 740 30 {}
N 620 0 520 0 {}
N 520 0 520 -300 {}
N 740 0 840 0 {}
N 840 0 840 300 {}
N 680 -30 680 -100 {}
N 680 30 680 140 {}
N 660 0 660 -200 {}
N 700 0 700 200 {}
N 980 -30 1100 -30 {}
N 980 30 1100 30 {}
N 980 0 880 0 {}
N 880 0 880 -300 {}
N 1100 0 1200 0 {}
N 1200 0 1200 300 {}
N 1040 -30 1040 -140 {}
N 1040 30 1040 140 {}
N 1020 0 1020 -240 {}
N 1060 0 1060 240 {}
N 1340 -30 1460 -30 {}
N 1340 30 1460 30 {}
N 1340 0 1240 0 {}
N 1240 0 1240 -300 {}
N 1460 0 1560 0 {}
N 1560 0 1560 300 {}
N 1400 -30 1400 -100 {}
N 1400 30 1400 100 {}
N 1380 0 1380 -240 {}
N 1420 0 1420 240 {}
C {lab_pin.sym} 1780 190 0 0 {name=l1 lab=YP}
C {lab_pin.sym} 1840 190 0 0 {name=l2 lab=YN}
C {lab_pin.sym} 1900 190 0 0 {name=l3 lab=ZP}
C {lab_pin.sym} 1960 190 0 0 {name=l4 lab=ZN}
N 1780 190 1780 210 {}
N 1840 190 1840 210 {}
N 1900 190 1900 210 {}
N 1960 190 1960 210 {}
N 1780 270 1780 300 {}
N 1840 270 1840 300 {}
N 1900 270 1900 300 {}
N 1960 270 1960 300 {}
