v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota: folded cascode with bias, BIASOK and PRB replica} -1960 -1000 0 0 0.5 0.5 {}
T {The XP side is drawn on the left and the XN side on the right as its mirror image, so the notes on the left hold for both halves} -1960 -940 0 0 0.3 0.3 {}
T {PRB replica} -1900 -840 0 0 0.3 0.3 {}
T {folded cascode} -1060 -840 0 0 0.3 0.3 {}
T {bias} 1220 -840 0 0 0.3 0.3 {}
T {BIASOK detector} 2040 -840 0 0 0.3 0.3 {}
T {50 copies at 57 pA each, eight pseudo-resistor
widths, so that PRB settles within the reset
delay and few devices simulate fast} -1900 -770 0 0 0.2 0.2 {}
T {0.2 uA reference for the replica} -1330 -740 0 0 0.2 0.2 {}
T {booster load 0.27 uA} -1060 -740 0 0 0.2 0.2 {}
T {fixed 12 uA,
12 units of MPB} -800 -755 0 0 0.2 0.2 {}
T {common-mode part, 1.4 to 3.4 uA,
long so that its flicker stays
under 4 nV/rtHz at 50 kHz} -560 -770 0 0 0.2 0.2 {}
T {0.5 uA into the VCG diode} -120 -740 0 0 0.2 0.2 {}
T {PMOS unit, 1 uA} 1220 -740 0 0 0.2 0.2 {}
T {1 uA to the NMOS reference,
no cascode so that VBPC starts} 1400 -755 0 0 0.2 0.2 {}
T {VBPC = VDD - VSG(MP3)
- 0.14 to 0.18 V} 1640 -755 0 0 0.2 0.2 {}
T {1 uA share of IBIAS} 2040 -740 0 0 0.2 0.2 {}
T {series stack of 14 cells,
1/70 of the diode current} -1840 180 0 0 0.2 0.2 {}
T {five 0.5u x 4u fingers, the
same cell as the stack} -1380 180 0 0 0.2 0.2 {}
T {sink 4 uA, 4 units of MNB} -800 180 0 0 0.2 0.2 {}
T {tail 20 uA, 20 units of MNB} -120 180 0 0 0.2 0.2 {}
T {NMOS unit, 1 uA, VDS near the
sinks in weak inversion} 1400 180 0 0 0.2 0.2 {}
T {1 uA for VBPC} 1640 180 0 0 0.2 0.2 {}
T {1 MOhm reference, eight straight
units of 42.25 um in series} 2080 180 0 0 0.2 0.2 {}
T {PMOS cascode 4 uA, L for
gain, W x L for the
folding pole} -560 -460 0 0 0.2 0.2 {}
T {NMOS cascode 4 uA,
gate driven by MNG1} -560 -260 0 0 0.2 0.2 {}
T {booster, holds SN at its
own VGS (0.16 to 0.32 V)} -1160 -200 0 0 0.2 0.2 {}
T {input cascode, lifts
the folding-node
resistance} -190 -285 0 0 0.2 0.2 {}
T {input pair, 9.6 um2 of gate each,
because its flicker sets the floor
at 50 kHz. gm/ID near 20 at ss_hot,
1.4 pA gate current at tt} -370 -80 0 0 0.2 0.2 {}
T {VCG rides on TAIL, so
the pair keeps its VDS
at every input level} 110 -270 0 0 0.2 0.2 {}
T {holds the MPB drain at
the folding-node level} 1040 -460 0 0 0.2 0.2 {}
T {passes the share only
once VBPC is set} 2260 -480 0 0 0.2 0.2 {}
T {drop, so that a low VDD
reads as no bias} 2260 -370 0 0 0.2 0.2 {}
T {weak pull-up keeps
the trip point low} 2500 -480 0 0 0.2 0.2 {}
T {output inverter} 3010 -460 0 0 0.2 0.2 {}
C {ipin.sym} -320 -160 0 0 {name=p_xp lab=XP}
C {ipin.sym} 320 -160 0 1 {name=p_xn lab=XN}
C {opin.sym} 800 -300 0 0 {name=p_yp lab=YP}
C {opin.sym} -800 -300 0 1 {name=p_yn lab=YN}
C {ipin.sym} 160 -440 0 0 {name=p_cmc lab=CMC}
C {iopin.sym} 1380 -320 0 0 {name=p_ibias lab=IBIAS}
C {opin.sym} 1900 80 0 0 {name=p_bn lab=BN}
C {opin.sym} -1900 -510 0 1 {name=p_prb lab=PRB}
C {opin.sym} 3080 -250 0 0 {name=p_biasok lab=BIASOK}
C {ipin.sym} -1600 -660 0 1 {name=p_vcm lab=VCM}
C {iopin.sym} -1960 -700 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -1960 160 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -160 0 0 {name=MN1 l=0.4u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -160 0 1 {name=MN2 l=0.4u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -300 0 1 {name=MN1C l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -300 0 0 {name=MN2C l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 0 0 0 {name=MNT l=2u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -600 0 0 {name=MPCG l=2u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=MNCG l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -600 0 0 {name=MP1 l=3u w=108u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 1 {name=MP2 l=3u w=108u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -600 0 0 {name=MPC1 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 1 {name=MPC2 l=2u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -400 0 0 {name=MP3 l=1.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 1 {name=MP4 l=1.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -200 0 0 {name=MN3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 1 {name=MN4 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=MN5 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=MN6 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 -100 0 1 {name=MNG1 l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MNG2 l=1.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -600 0 0 {name=MPG1 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -600 0 1 {name=MPG2 l=2u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -600 0 0 {name=MPB l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -400 0 0 {name=MPBC l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -600 0 0 {name=MPM1 l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -600 0 0 {name=MPPC l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MNPC l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -600 0 0 {name=MPOK l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -460 0 0 {name=MPOKC l=3u w=9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -320 0 0 {name=MPOKD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2120 -170 0 0 {name=ROK1 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2120 -90 0 0 {name=ROK2 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2120 -10 0 0 {name=ROK3 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 -10 2 1 {name=ROK4 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 -90 2 1 {name=ROK5 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2300 -170 2 1 {name=ROK6 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2480 -170 0 0 {name=ROK7 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 2480 -90 0 0 {name=ROK8 w=0.5u l=42.25u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 -400 0 0 {name=MPI1 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 -100 0 0 {name=MNI1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -400 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -100 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1700 -600 0 1 {name=MPR l=2u w=2.4u ng=1 m=50 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -600 0 1 {name=MPRI l=3u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 0 0 1 {name=MNRD l=4u w=2.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -440 0 1 {name=MNR1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -360 0 1 {name=MNR2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -280 0 1 {name=MNR3 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -200 0 1 {name=MNR4 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -120 0 1 {name=MNR5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 -40 0 1 {name=MNR6 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1700 40 0 1 {name=MNR7 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 40 2 1 {name=MNR8 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 -40 2 1 {name=MNR9 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 -120 2 1 {name=MNR10 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 -200 2 1 {name=MNR11 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 -280 2 1 {name=MNR12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 -360 2 1 {name=MNR13 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1540 -440 2 1 {name=MNR14 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1960 -700 3000 -700 {}
N -1960 160 3000 160 {}
N -1180 -520 2080 -520 {}
N -480 -540 480 -540 {}
N -720 80 1900 80 {}
N -920 -630 -920 -700 {}
N -920 -600 -820 -600 {}
N -820 -600 -820 -700 {}
N -960 -600 -960 -520 {}
N -920 -570 -920 -130 {}
N -680 -630 -680 -700 {}
N -680 -600 -580 -600 {}
N -720 -600 -720 -520 {}
N -680 -570 -680 -430 {}
N -440 -630 -440 -700 {}
N -440 -600 -340 -600 {}
N -340 -600 -340 -700 {}
N -480 -600 -480 -540 {}
N -440 -570 -440 -480 {}
N -680 -480 -240 -480 {}
N -680 -400 -580 -400 {}
N -580 -400 -580 -700 {}
N -720 -400 -760 -400 {}
C {lab_pin.sym} -760 -400 0 0 {name=l1 lab=VBPC}
N -680 -370 -680 -230 {}
N -680 -300 -800 -300 {}
N -720 -200 -920 -200 {}
N -680 -200 -580 -200 {}
N -580 -200 -580 160 {}
N -680 -170 -680 -30 {}
N -680 -100 -880 -100 {}
N -680 30 -680 160 {}
N -680 0 -580 0 {}
N -720 0 -720 80 {}
N -920 -70 -920 160 {}
N -920 -100 -1020 -100 {}
N -1020 -100 -1020 160 {}
N -240 -330 -240 -480 {}
N -240 -270 -240 -190 {}
N -240 -300 -380 -300 {}
N -380 -300 -380 160 {}
N -200 -300 0 -300 {}
N -240 -130 -240 -100 {}
N -240 -100 240 -100 {}
N -240 -160 -100 -160 {}
N -100 -160 -100 160 {}
N -280 -160 -320 -160 {}
N 0 -630 0 -700 {}
N 0 -600 100 -600 {}
N 100 -600 100 -700 {}
N -40 -600 -40 -520 {}
N 0 -570 0 -230 {}
N -40 -200 -40 -260 {}
N -40 -260 0 -260 {}
N 0 -170 0 -100 {}
N 0 -200 100 -200 {}
N 0 -30 0 -100 {}
N 0 30 0 160 {}
N 0 0 100 0 {}
N -40 0 -40 80 {}
N 100 -200 100 160 {}
N 920 -630 920 -700 {}
N 920 -600 820 -600 {}
N 820 -600 820 -700 {}
N 960 -600 960 -520 {}
N 920 -570 920 -130 {}
N 680 -630 680 -700 {}
N 680 -600 580 -600 {}
N 720 -600 720 -520 {}
N 680 -570 680 -430 {}
N 440 -630 440 -700 {}
N 440 -600 340 -600 {}
N 340 -600 340 -700 {}
N 480 -600 480 -540 {}
N 440 -570 440 -480 {}
N 680 -480 240 -480 {}
N 680 -400 580 -400 {}
N 580 -400 580 -700 {}
N 720 -400 760 -400 {}
C {lab_pin.sym} 760 -400 0 1 {name=l2 lab=VBPC}
N 680 -370 680 -230 {}
N 680 -300 800 -300 {}
N 720 -200 920 -200 {}
N 680 -200 580 -200 {}
N 580 -200 580 160 {}
N 680 -170 680 -30 {}
N 680 -100 880 -100 {}
N 680 30 680 160 {}
N 680 0 580 0 {}
N 720 0 720 80 {}
N 920 -70 920 160 {}
N 920 -100 1020 -100 {}
N 1020 -100 1020 160 {}
N 240 -330 240 -480 {}
N 240 -270 240 -190 {}
N 240 -300 380 -300 {}
N 380 -300 380 160 {}
N 200 -300 0 -300 {}
N 240 -130 240 -100 {}
N 240 -160 100 -160 {}
N 280 -160 320 -160 {}
N 200 -540 200 -440 {}
N 200 -440 160 -440 {}
N 1320 -630 1320 -700 {}
N 1320 -600 1420 -600 {}
N 1280 -600 1280 -520 {}
N 1320 -570 1320 -430 {}
N 1320 -400 1420 -400 {}
N 1420 -400 1420 -700 {}
N 1280 -400 1280 -480 {}
N 1320 -370 1320 -320 {}
N 1320 -320 1240 -320 {}
N 1240 -320 1240 -520 {}
N 1320 -320 1380 -320 {}
N 1280 -480 1720 -480 {}
N 1720 -480 2080 -480 {}
N 1520 -630 1520 -700 {}
N 1520 -600 1620 -600 {}
N 1620 -600 1620 -700 {}
N 1480 -600 1480 -520 {}
N 1520 -570 1520 -30 {}
N 1520 30 1520 160 {}
N 1520 0 1620 0 {}
N 1620 0 1620 160 {}
N 1480 0 1480 -60 {}
N 1480 -60 1520 -60 {}
N 1480 0 1480 80 {}
N 1720 -630 1720 -700 {}
N 1720 -600 1820 -600 {}
N 1820 -600 1820 -700 {}
N 1680 -600 1680 -540 {}
N 1680 -540 1720 -540 {}
N 1720 -570 1720 -30 {}
N 1720 30 1720 160 {}
N 1720 0 1820 0 {}
N 1820 0 1820 160 {}
N 1680 0 1680 80 {}
N 1720 -300 1760 -300 {}
C {lab_pin.sym} 1760 -300 0 1 {name=l3 lab=VBPC}
N 2120 -630 2120 -700 {}
N 2120 -600 2220 -600 {}
N 2080 -600 2080 -520 {}
N 2120 -570 2120 -490 {}
N 2120 -460 2220 -460 {}
N 2220 -460 2220 -700 {}
N 2080 -460 2080 -480 {}
N 2120 -430 2120 -350 {}
N 2120 -320 2240 -320 {}
N 2240 -320 2240 -390 {}
N 2240 -390 2120 -390 {}
N 2080 -320 2080 -270 {}
N 2080 -270 2120 -270 {}
N 2120 -290 2120 -200 {}
N 2120 -250 2640 -250 {}
N 2120 -140 2120 -120 {}
N 2120 -60 2120 -40 {}
N 2120 20 2120 50 {}
N 2120 50 2300 50 {}
N 2300 50 2300 20 {}
N 2300 -40 2300 -60 {}
N 2300 -120 2300 -140 {}
N 2300 -200 2300 -230 {}
N 2300 -230 2480 -230 {}
N 2480 -230 2480 -200 {}
N 2480 -140 2480 -120 {}
N 2480 -60 2480 160 {}
N 2680 -430 2680 -700 {}
N 2680 -400 2780 -400 {}
N 2780 -400 2780 -700 {}
N 2680 -370 2680 -130 {}
N 2680 -70 2680 160 {}
N 2680 -100 2780 -100 {}
N 2780 -100 2780 160 {}
N 2640 -400 2640 -100 {}
N 2680 -250 2860 -250 {}
N 2900 -430 2900 -700 {}
N 2900 -400 3000 -400 {}
N 3000 -400 3000 -700 {}
N 2900 -370 2900 -130 {}
N 2900 -70 2900 160 {}
N 2900 -100 3000 -100 {}
N 3000 -100 3000 160 {}
N 2860 -400 2860 -100 {}
N 2900 -250 3080 -250 {}
N -1720 -630 -1720 -660 {}
N -1720 -660 -1600 -660 {}
N -1720 -600 -1840 -600 {}
N -1840 -600 -1840 -700 {}
N -1680 -600 -1680 -540 {}
N -1680 -540 -1720 -540 {}
N -1720 -570 -1720 -470 {}
N -1720 -510 -1900 -510 {}
N -1220 -630 -1220 -700 {}
N -1220 -600 -1320 -600 {}
N -1320 -600 -1320 -700 {}
N -1180 -600 -1180 -520 {}
N -1220 -570 -1220 -30 {}
N -1220 30 -1220 160 {}
N -1220 0 -1420 0 {}
N -1180 0 -1180 -60 {}
N -1180 -60 -1220 -60 {}
N -1620 -540 -1220 -540 {}
N -1620 -540 -1620 40 {}
N -1720 -410 -1720 -390 {}
N -1720 -330 -1720 -310 {}
N -1720 -250 -1720 -230 {}
N -1720 -170 -1720 -150 {}
N -1720 -90 -1720 -70 {}
N -1720 -10 -1720 10 {}
N -1720 70 -1720 100 {}
N -1720 100 -1520 100 {}
N -1520 100 -1520 70 {}
N -1520 10 -1520 -10 {}
N -1520 -70 -1520 -90 {}
N -1520 -150 -1520 -170 {}
N -1520 -230 -1520 -250 {}
N -1520 -310 -1520 -330 {}
N -1520 -390 -1520 -410 {}
N -1520 -470 -1520 -500 {}
N -1520 -500 -1420 -500 {}
N -1420 -500 -1420 160 {}
N -1720 -440 -1820 -440 {}
N -1720 -360 -1820 -360 {}
N -1720 -280 -1820 -280 {}
N -1720 -200 -1820 -200 {}
N -1720 -120 -1820 -120 {}
N -1720 -40 -1820 -40 {}
N -1720 40 -1820 40 {}
N -1820 -440 -1820 160 {}
N -1520 -440 -1420 -440 {}
N -1520 -360 -1420 -360 {}
N -1520 -280 -1420 -280 {}
N -1520 -200 -1420 -200 {}
N -1520 -120 -1420 -120 {}
N -1520 -40 -1420 -40 {}
N -1520 40 -1420 40 {}
N -1680 -440 -1620 -440 {}
N -1680 -360 -1620 -360 {}
N -1680 -280 -1620 -280 {}
N -1680 -200 -1620 -200 {}
N -1680 -120 -1620 -120 {}
N -1680 -40 -1620 -40 {}
N -1680 40 -1620 40 {}
N -1560 -440 -1620 -440 {}
N -1560 -360 -1620 -360 {}
N -1560 -280 -1620 -280 {}
N -1560 -200 -1620 -200 {}
N -1560 -120 -1620 -120 {}
N -1560 -40 -1620 -40 {}
N -1560 40 -1620 40 {}
