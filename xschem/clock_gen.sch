v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_gen: non-overlapping chopper phases, held while RST} -260 -260 0 0 0.5 0.5 {}
T {The top row buffers and delays CLK into the two phases, the next two rows gate PH1 and PH2 with their PN and PO copies, and the bottom row lets RST go only between two phases} -260 -200 0 0 0.3 0.3 {}
T {only load on CLK,
which comes through 1k} 130 200 0 0 0.2 0.2 {}
T {MDSP and MDSN starve
the rise and the fall of
clk_mid alike. MDAP and
MDAN are short, so the
clock edge hardly kicks it} 430 250 0 0 0.2 0.2 {}
T {gate capacitors,
inverted above VT
and below VDD - VT} 630 200 0 0 0.2 0.2 {}
T {squares up
the slow ramp} 840 200 0 0 0.2 0.2 {}
T {phase1 while CLK
and clk_late are
high} 1030 250 0 0 0.2 0.2 {}
T {fans out to 6 gates} 1530 200 0 0 0.2 0.2 {}
T {phase2 while CLK
and clk_late are low} 1830 200 0 0 0.2 0.2 {}
T {fans out to 6 gates} 2330 200 0 0 0.2 0.2 {}
T {estimated clock wiring} 2560 570 0 0 0.2 0.2 {}
T {0.15p load, edge near 0.7 ns,
stays high while RST} 180 930 0 0 0.2 0.2 {}
T {0.15p load, edge near 0.7 ns,
stays low while RST} 620 930 0 0 0.2 0.2 {}
T {INN side, low while RST or while the
other PH is on. At the release of reset
the other PH falls while PN rises, so PN
waits for it and the INP and INN switches
on one side are never on together} 1060 880 0 0 0.2 0.2 {}
T {high while RST or while
the other PH is on} 1700 930 0 0 0.2 0.2 {}
T {40f load, low
while RST} 2340 930 0 0 0.2 0.2 {}
T {40f load} 2780 940 0 0 0.2 0.2 {}
T {estimated wire loads, 30f to
chopper_in and 10f to chopper_out} 3040 1560 0 0 0.2 0.2 {}
T {the PH2 gates, drawn as the PH1 gates above} 180 1940 0 0 0.2 0.2 {}
T {estimated wire loads} 3040 2570 0 0 0.2 0.2 {}
C {ipin.sym} 0 400 0 0 {name=p_clk lab=CLK}
C {ipin.sym} 0 3250 0 0 {name=p_rst lab=RST}
C {opin.sym} 480 1400 0 0 {name=p_ph1 lab=PH1}
C {opin.sym} 920 1400 0 0 {name=p_ph1b lab=PH1B}
C {opin.sym} 480 2400 0 0 {name=p_ph2 lab=PH2}
C {opin.sym} 920 2400 0 0 {name=p_ph2b lab=PH2B}
C {opin.sym} 1560 1400 0 0 {name=p_pn1 lab=PN1}
C {opin.sym} 2200 1400 0 0 {name=p_pn1b lab=PN1B}
C {opin.sym} 1560 2400 0 0 {name=p_pn2 lab=PN2}
C {opin.sym} 2200 2400 0 0 {name=p_pn2b lab=PN2B}
C {opin.sym} 2660 1360 0 0 {name=p_po1 lab=PO1}
C {opin.sym} 2880 1400 0 0 {name=p_po1b lab=PO1B}
C {opin.sym} 2660 2360 0 0 {name=p_po2 lab=PO2}
C {opin.sym} 2880 2400 0 0 {name=p_po2b lab=PO2B}
C {iopin.sym} -260 0 0 1 {name=p_vdd lab=VDD}
C {iopin.sym} -260 3800 0 1 {name=p_vss lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=MCKP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=MCKN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MDAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=MDSP l=6u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 680 0 0 {name=MDSN l=8u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 680 0 0 {name=MDCN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=MDCP l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=MDBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 680 0 0 {name=MDBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP1PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=MP1PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 680 0 0 {name=MP1NA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 680 0 0 {name=MP1NB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=MP1IP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 680 0 0 {name=MP1IN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 120 0 0 {name=MP2PA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 120 0 0 {name=MP2PB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MP2NA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 680 0 0 {name=MP2NB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 120 0 0 {name=MP2IP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 680 0 0 {name=MP2IN l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=MH1PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1120 0 0 {name=MH1PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MH1NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1680 0 0 {name=MH1NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1200 0 0 {name=MHB1PA l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1120 0 0 {name=MHB1PB l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MHB1NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1680 0 0 {name=MHB1NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1280 0 0 {name=MN1PA l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1200 0 0 {name=MN1PB l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 1120 0 0 {name=MN1PC l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1680 0 0 {name=MN1NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1680 0 0 {name=MN1NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 1680 0 0 {name=MN1NC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 1120 0 0 {name=MNB1PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1120 0 0 {name=MNB1PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 1120 0 0 {name=MNB1PC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1520 0 0 {name=MNB1NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1600 0 0 {name=MNB1NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 1680 0 0 {name=MNB1NC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 1200 0 0 {name=MO1PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1120 0 0 {name=MO1PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 1680 0 0 {name=MO1NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1680 0 0 {name=MO1NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1120 0 0 {name=MOB1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1680 0 0 {name=MOB1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2120 0 0 {name=MH2PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2120 0 0 {name=MH2PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MH2NA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2680 0 0 {name=MH2NB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2200 0 0 {name=MHB2PA l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2120 0 0 {name=MHB2PB l=0.13u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2680 0 0 {name=MHB2NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2680 0 0 {name=MHB2NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2280 0 0 {name=MN2PA l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2200 0 0 {name=MN2PB l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 2120 0 0 {name=MN2PC l=0.13u w=3.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2680 0 0 {name=MN2NA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2680 0 0 {name=MN2NB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 2680 0 0 {name=MN2NC l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 2120 0 0 {name=MNB2PA l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2120 0 0 {name=MNB2PB l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 2120 0 0 {name=MNB2PC l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 2520 0 0 {name=MNB2NA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2600 0 0 {name=MNB2NB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 2680 0 0 {name=MNB2NC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 2200 0 0 {name=MO2PA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 2120 0 0 {name=MO2PB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 2680 0 0 {name=MO2NA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 2680 0 0 {name=MO2NB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2120 0 0 {name=MOB2P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2680 0 0 {name=MOB2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {capa.sym} 2600 700 0 0 {name=CWC1 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 2760 700 0 0 {name=CWC2 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 2920 700 0 0 {name=CWC3 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3080 700 0 0 {name=CWC4 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3240 700 0 0 {name=CWC5 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3400 700 0 0 {name=CWC6 m=1 value=5f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3100 1700 0 0 {name=CW1 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3260 1700 0 0 {name=CW2 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3100 2700 0 0 {name=CW3 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3260 2700 0 0 {name=CW4 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3420 1700 0 0 {name=CW5 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3580 1700 0 0 {name=CW6 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3420 2700 0 0 {name=CW7 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3580 2700 0 0 {name=CW8 m=1 value=30f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3740 1700 0 0 {name=CW9 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3900 1700 0 0 {name=CW10 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3740 2700 0 0 {name=CW11 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
C {capa.sym} 3900 2700 0 0 {name=CW12 m=1 value=10f footprint=1206 device="wire load" lvs_ignore=open}
N -200 0 -200 3000 {}
N -160 800 -160 3800 {}
N -260 0 2420 0 {}
N -160 800 3400 800 {}
N -200 1000 2920 1000 {}
N -160 1800 3900 1800 {}
N -200 2000 2920 2000 {}
N -160 2800 3900 2800 {}
N -200 3000 3520 3000 {}
N -260 3800 3520 3800 {}
N 120 90 120 0 {}
N 120 710 120 800 {}
N 120 150 120 650 {}
N 80 120 80 680 {}
N 120 120 220 120 {}
N 220 120 220 0 {}
N 120 680 220 680 {}
N 220 680 220 800 {}
N 0 400 80 400 {}
N 120 400 380 400 {}
N 120 460 980 460 {}
N 980 460 1780 460 {}
N 420 90 420 0 {}
N 420 150 420 170 {}
N 420 230 420 570 {}
N 420 630 420 650 {}
N 420 710 420 800 {}
N 380 200 380 600 {}
N 380 120 340 120 {}
C {lab_pin.sym} 340 120 0 0 {name=l1 lab=VSS}
N 380 680 340 680 {}
C {lab_pin.sym} 340 680 0 0 {name=l2 lab=VDD}
N 420 120 520 120 {}
N 420 200 520 200 {}
N 520 200 520 0 {}
N 420 600 520 600 {}
N 420 680 520 680 {}
N 520 600 520 800 {}
N 420 400 780 400 {}
N 620 90 620 0 {}
N 620 90 620 120 {}
N 620 120 620 150 {}
N 620 650 620 680 {}
N 620 680 620 710 {}
N 620 710 620 800 {}
N 580 120 580 400 {}
N 580 680 580 400 {}
N 820 90 820 0 {}
N 820 710 820 800 {}
N 820 150 820 650 {}
N 780 120 780 680 {}
N 820 120 920 120 {}
N 920 120 920 0 {}
N 820 680 920 680 {}
N 920 680 920 800 {}
N 820 340 1180 340 {}
N 1180 340 1980 340 {}
N 1220 90 1220 0 {}
N 1220 150 1020 150 {}
N 1020 150 1020 170 {}
N 1020 230 1020 650 {}
N 1020 650 1220 650 {}
N 1220 650 1220 400 {}
N 1020 710 1020 800 {}
N 1220 710 1220 800 {}
N 1020 200 1120 200 {}
N 1120 200 1120 0 {}
N 1220 120 1320 120 {}
N 1320 120 1320 0 {}
N 1020 680 1120 680 {}
N 1120 680 1120 800 {}
N 1220 680 1320 680 {}
N 1320 680 1320 800 {}
N 980 200 980 680 {}
N 1180 120 1180 680 {}
N 1220 400 1480 400 {}
N 1360 400 1360 370 {}
C {lab_pin.sym} 1360 370 0 0 {name=l3 lab=phase1}
N 1520 90 1520 0 {}
N 1520 710 1520 800 {}
N 1520 150 1520 650 {}
N 1480 120 1480 680 {}
N 1520 120 1620 120 {}
N 1620 120 1620 0 {}
N 1520 680 1620 680 {}
N 1620 680 1620 800 {}
N 1520 400 1600 400 {}
C {lab_pin.sym} 1600 400 0 1 {name=l4 lab=phase1_bar}
N 1820 90 1820 0 {}
N 2020 90 2020 0 {}
N 1820 150 2020 150 {}
N 1820 150 1820 570 {}
N 2020 150 2020 400 {}
N 1820 630 2020 630 {}
N 2020 630 2020 650 {}
N 2020 710 2020 800 {}
N 1820 120 1920 120 {}
N 1920 120 1920 0 {}
N 2020 120 2120 120 {}
N 2120 120 2120 0 {}
N 1820 600 1920 600 {}
N 1920 600 1920 800 {}
N 2020 680 2120 680 {}
N 2120 680 2120 800 {}
N 1780 120 1780 600 {}
N 1980 120 1980 680 {}
N 2020 400 2280 400 {}
N 2160 400 2160 370 {}
C {lab_pin.sym} 2160 370 0 0 {name=l5 lab=phase2_bar}
N 2320 90 2320 0 {}
N 2320 710 2320 800 {}
N 2320 150 2320 650 {}
N 2280 120 2280 680 {}
N 2320 120 2420 120 {}
N 2420 120 2420 0 {}
N 2320 680 2420 680 {}
N 2420 680 2420 800 {}
N 2320 400 2400 400 {}
C {lab_pin.sym} 2400 400 0 1 {name=l6 lab=phase2}
N 2600 640 2600 670 {}
N 2760 640 2760 670 {}
N 2920 640 2920 670 {}
N 3080 640 3080 670 {}
N 3240 640 3240 670 {}
N 3400 640 3400 670 {}
N 2600 730 2600 800 {}
N 2760 730 2760 800 {}
N 2920 730 2920 800 {}
N 3080 730 3080 800 {}
N 3240 730 3240 800 {}
N 3400 730 3400 800 {}
C {lab_pin.sym} 2600 640 0 0 {name=l7 lab=clk_bar}
C {lab_pin.sym} 2760 640 0 0 {name=l8 lab=clk_late}
C {lab_pin.sym} 2920 640 0 0 {name=l9 lab=phase1}
C {lab_pin.sym} 3080 640 0 0 {name=l10 lab=phase1_bar}
C {lab_pin.sym} 3240 640 0 0 {name=l11 lab=phase2}
C {lab_pin.sym} 3400 640 0 0 {name=l12 lab=phase2_bar}
N 160 460 160 500 {}
C {lab_pin.sym} 160 500 0 1 {name=l13 lab=clk_bar}
N 860 340 860 300 {}
C {lab_pin.sym} 860 300 0 1 {name=l14 lab=clk_late}
N 220 1090 220 1000 {}
N 420 1090 420 1000 {}
N 220 1120 320 1120 {}
N 320 1120 320 1000 {}
N 420 1120 520 1120 {}
N 520 1120 520 1000 {}
N 220 1150 420 1150 {}
N 220 1150 220 1570 {}
N 420 1150 420 1400 {}
N 420 1400 480 1400 {}
N 220 1630 420 1630 {}
N 420 1630 420 1650 {}
N 420 1710 420 1800 {}
N 220 1600 320 1600 {}
N 320 1600 320 1800 {}
N 420 1680 520 1680 {}
N 520 1680 520 1800 {}
N 180 1120 180 1600 {}
N 380 1120 380 1680 {}
N 860 1090 860 1000 {}
N 860 1150 660 1150 {}
N 660 1150 660 1170 {}
N 660 1230 660 1650 {}
N 660 1650 860 1650 {}
N 860 1650 860 1400 {}
N 860 1400 920 1400 {}
N 660 1710 660 1800 {}
N 860 1710 860 1800 {}
N 660 1200 760 1200 {}
N 760 1200 760 1000 {}
N 860 1120 960 1120 {}
N 960 1120 960 1000 {}
N 660 1680 760 1680 {}
N 760 1680 760 1800 {}
N 860 1680 960 1680 {}
N 960 1680 960 1800 {}
N 620 1200 620 1680 {}
N 820 1120 820 1680 {}
N 1500 1090 1500 1000 {}
N 1500 1150 1300 1150 {}
N 1300 1150 1300 1170 {}
N 1300 1230 1100 1230 {}
N 1100 1230 1100 1250 {}
N 1100 1310 1100 1650 {}
N 1100 1650 1300 1650 {}
N 1300 1650 1500 1650 {}
N 1500 1650 1500 1400 {}
N 1500 1400 1560 1400 {}
N 1100 1710 1100 1800 {}
N 1300 1710 1300 1800 {}
N 1500 1710 1500 1800 {}
N 1100 1280 1200 1280 {}
N 1200 1280 1200 1000 {}
N 1300 1200 1400 1200 {}
N 1400 1200 1400 1000 {}
N 1500 1120 1600 1120 {}
N 1600 1120 1600 1000 {}
N 1100 1680 1200 1680 {}
N 1200 1680 1200 1800 {}
N 1300 1680 1400 1680 {}
N 1400 1680 1400 1800 {}
N 1500 1680 1600 1680 {}
N 1600 1680 1600 1800 {}
N 1060 1280 1060 1680 {}
N 1260 1200 1260 1680 {}
N 1460 1120 1460 1680 {}
N 1460 1400 1420 1400 {}
C {lab_pin.sym} 1420 1400 0 0 {name=l21 lab=PH2}
N 1740 1090 1740 1000 {}
N 1940 1090 1940 1000 {}
N 2140 1090 2140 1000 {}
N 1740 1150 1940 1150 {}
N 1940 1150 2140 1150 {}
N 1740 1150 1740 1490 {}
N 2140 1150 2140 1400 {}
N 2140 1400 2200 1400 {}
N 1740 1550 1940 1550 {}
N 1940 1550 1940 1570 {}
N 1940 1630 2140 1630 {}
N 2140 1630 2140 1650 {}
N 2140 1710 2140 1800 {}
N 1740 1120 1840 1120 {}
N 1840 1120 1840 1000 {}
N 1940 1120 2040 1120 {}
N 2040 1120 2040 1000 {}
N 2140 1120 2240 1120 {}
N 2240 1120 2240 1000 {}
N 1740 1520 1840 1520 {}
N 1840 1520 1840 1800 {}
N 1940 1600 2040 1600 {}
N 2040 1600 2040 1800 {}
N 2140 1680 2240 1680 {}
N 2240 1680 2240 1800 {}
N 1700 1120 1700 1520 {}
N 1900 1120 1900 1600 {}
N 2100 1120 2100 1680 {}
N 2100 1400 2060 1400 {}
C {lab_pin.sym} 2060 1400 0 0 {name=l22 lab=PH2B}
N 2580 1090 2580 1000 {}
N 2580 1150 2380 1150 {}
N 2380 1150 2380 1170 {}
N 2380 1230 2380 1650 {}
N 2380 1650 2580 1650 {}
N 2580 1650 2580 1400 {}
N 2380 1710 2380 1800 {}
N 2580 1710 2580 1800 {}
N 2380 1200 2480 1200 {}
N 2480 1200 2480 1000 {}
N 2580 1120 2680 1120 {}
N 2680 1120 2680 1000 {}
N 2380 1680 2480 1680 {}
N 2480 1680 2480 1800 {}
N 2580 1680 2680 1680 {}
N 2680 1680 2680 1800 {}
N 2340 1200 2340 1680 {}
N 2540 1120 2540 1680 {}
N 2580 1400 2780 1400 {}
N 2660 1400 2660 1360 {}
N 2820 1090 2820 1000 {}
N 2820 1710 2820 1800 {}
N 2820 1150 2820 1650 {}
N 2780 1120 2780 1680 {}
N 2820 1120 2920 1120 {}
N 2920 1120 2920 1000 {}
N 2820 1680 2920 1680 {}
N 2920 1680 2920 1800 {}
N 2820 1400 2880 1400 {}
N 0 1330 180 1330 {}
N 180 1330 1060 1330 {}
N 1060 1330 2340 1330 {}
C {lab_pin.sym} 0 1330 0 0 {name=l23 lab=phase1_bar}
N 0 1350 620 1350 {}
N 620 1350 1700 1350 {}
C {lab_pin.sym} 0 1350 0 0 {name=l24 lab=phase1}
N 0 1450 380 1450 {}
N 380 1450 1900 1450 {}
C {lab_pin.sym} 0 1450 0 0 {name=l25 lab=run}
N 0 1470 820 1470 {}
N 820 1470 1260 1470 {}
N 1260 1470 2540 1470 {}
C {lab_pin.sym} 0 1470 0 0 {name=l26 lab=reset}
N 3100 1640 3100 1670 {}
N 3260 1640 3260 1670 {}
N 3420 1640 3420 1670 {}
N 3580 1640 3580 1670 {}
N 3740 1640 3740 1670 {}
N 3900 1640 3900 1670 {}
N 3100 1730 3100 1800 {}
N 3260 1730 3260 1800 {}
N 3420 1730 3420 1800 {}
N 3580 1730 3580 1800 {}
N 3740 1730 3740 1800 {}
N 3900 1730 3900 1800 {}
C {lab_pin.sym} 3100 1640 0 0 {name=l27 lab=PH1}
C {lab_pin.sym} 3260 1640 0 0 {name=l28 lab=PH1B}
C {lab_pin.sym} 3420 1640 0 0 {name=l29 lab=PN1}
C {lab_pin.sym} 3580 1640 0 0 {name=l30 lab=PN1B}
C {lab_pin.sym} 3740 1640 0 0 {name=l31 lab=PO1}
C {lab_pin.sym} 3900 1640 0 0 {name=l32 lab=PO1B}
N 220 2090 220 2000 {}
N 420 2090 420 2000 {}
N 220 2120 320 2120 {}
N 320 2120 320 2000 {}
N 420 2120 520 2120 {}
N 520 2120 520 2000 {}
N 220 2150 420 2150 {}
N 220 2150 220 2570 {}
N 420 2150 420 2400 {}
N 420 2400 480 2400 {}
N 220 2630 420 2630 {}
N 420 2630 420 2650 {}
N 420 2710 420 2800 {}
N 220 2600 320 2600 {}
N 320 2600 320 2800 {}
N 420 2680 520 2680 {}
N 520 2680 520 2800 {}
N 180 2120 180 2600 {}
N 380 2120 380 2680 {}
N 860 2090 860 2000 {}
N 860 2150 660 2150 {}
N 660 2150 660 2170 {}
N 660 2230 660 2650 {}
N 660 2650 860 2650 {}
N 860 2650 860 2400 {}
N 860 2400 920 2400 {}
N 660 2710 660 2800 {}
N 860 2710 860 2800 {}
N 660 2200 760 2200 {}
N 760 2200 760 2000 {}
N 860 2120 960 2120 {}
N 960 2120 960 2000 {}
N 660 2680 760 2680 {}
N 760 2680 760 2800 {}
N 860 2680 960 2680 {}
N 960 2680 960 2800 {}
N 620 2200 620 2680 {}
N 820 2120 820 2680 {}
N 1500 2090 1500 2000 {}
N 1500 2150 1300 2150 {}
N 1300 2150 1300 2170 {}
N 1300 2230 1100 2230 {}
N 1100 2230 1100 2250 {}
N 1100 2310 1100 2650 {}
N 1100 2650 1300 2650 {}
N 1300 2650 1500 2650 {}
N 1500 2650 1500 2400 {}
N 1500 2400 1560 2400 {}
N 1100 2710 1100 2800 {}
N 1300 2710 1300 2800 {}
N 1500 2710 1500 2800 {}
N 1100 2280 1200 2280 {}
N 1200 2280 1200 2000 {}
N 1300 2200 1400 2200 {}
N 1400 2200 1400 2000 {}
N 1500 2120 1600 2120 {}
N 1600 2120 1600 2000 {}
N 1100 2680 1200 2680 {}
N 1200 2680 1200 2800 {}
N 1300 2680 1400 2680 {}
N 1400 2680 1400 2800 {}
N 1500 2680 1600 2680 {}
N 1600 2680 1600 2800 {}
N 1060 2280 1060 2680 {}
N 1260 2200 1260 2680 {}
N 1460 2120 1460 2680 {}
N 1460 2400 1420 2400 {}
C {lab_pin.sym} 1420 2400 0 0 {name=l41 lab=PH1}
N 1740 2090 1740 2000 {}
N 1940 2090 1940 2000 {}
N 2140 2090 2140 2000 {}
N 1740 2150 1940 2150 {}
N 1940 2150 2140 2150 {}
N 1740 2150 1740 2490 {}
N 2140 2150 2140 2400 {}
N 2140 2400 2200 2400 {}
N 1740 2550 1940 2550 {}
N 1940 2550 1940 2570 {}
N 1940 2630 2140 2630 {}
N 2140 2630 2140 2650 {}
N 2140 2710 2140 2800 {}
N 1740 2120 1840 2120 {}
N 1840 2120 1840 2000 {}
N 1940 2120 2040 2120 {}
N 2040 2120 2040 2000 {}
N 2140 2120 2240 2120 {}
N 2240 2120 2240 2000 {}
N 1740 2520 1840 2520 {}
N 1840 2520 1840 2800 {}
N 1940 2600 2040 2600 {}
N 2040 2600 2040 2800 {}
N 2140 2680 2240 2680 {}
N 2240 2680 2240 2800 {}
N 1700 2120 1700 2520 {}
N 1900 2120 1900 2600 {}
N 2100 2120 2100 2680 {}
N 2100 2400 2060 2400 {}
C {lab_pin.sym} 2060 2400 0 0 {name=l42 lab=PH1B}
N 2580 2090 2580 2000 {}
N 2580 2150 2380 2150 {}
N 2380 2150 2380 2170 {}
N 2380 2230 2380 2650 {}
N 2380 2650 2580 2650 {}
N 2580 2650 2580 2400 {}
N 2380 2710 2380 2800 {}
N 2580 2710 2580 2800 {}
N 2380 2200 2480 2200 {}
N 2480 2200 2480 2000 {}
N 2580 2120 2680 2120 {}
N 2680 2120 2680 2000 {}
N 2380 2680 2480 2680 {}
N 2480 2680 2480 2800 {}
N 2580 2680 2680 2680 {}
N 2680 2680 2680 2800 {}
N 2340 2200 2340 2680 {}
N 2540 2120 2540 2680 {}
N 2580 2400 2780 2400 {}
N 2660 2400 2660 2360 {}
N 2820 2090 2820 2000 {}
N 2820 2710 2820 2800 {}
N 2820 2150 2820 2650 {}
N 2780 2120 2780 2680 {}
N 2820 2120 2920 2120 {}
N 2920 2120 2920 2000 {}
N 2820 2680 2920 2680 {}
N 2920 2680 2920 2800 {}
N 2820 2400 2880 2400 {}
N 0 2330 180 2330 {}
N 180 2330 1060 2330 {}
N 1060 2330 2340 2330 {}
C {lab_pin.sym} 0 2330 0 0 {name=l43 lab=phase2_bar}
N 0 2350 620 2350 {}
N 620 2350 1700 2350 {}
C {lab_pin.sym} 0 2350 0 0 {name=l44 lab=phase2}
N 0 2450 380 2450 {}
N 380 2450 1900 2450 {}
C {lab_pin.sym} 0 2450 0 0 {name=l45 lab=run}
N 0 2470 820 2470 {}
N 820 2470 1260 2470 {}
N 1260 2470 2540 2470 {}
C {lab_pin.sym} 0 2470 0 0 {name=l46 lab=reset}
N 3100 2640 3100 2670 {}
N 3260 2640 3260 2670 {}
N 3420 2640 3420 2670 {}
N 3580 2640 3580 2670 {}
N 3740 2640 3740 2670 {}
N 3900 2640 3900 2670 {}
N 3100 2730 3100 2800 {}
N 3260 2730 3260 2800 {}
N 3420 2730 3420 2800 {}
N 3580 2730 3580 2800 {}
N 3740 2730 3740 2800 {}
N 3900 2730 3900 2800 {}
C {lab_pin.sym} 3100 2640 0 0 {name=l47 lab=PH2}
C {lab_pin.sym} 3260 2640 0 0 {name=l48 lab=PH2B}
C {lab_pin.sym} 3420 2640 0 0 {name=l49 lab=PN2}
C {lab_pin.sym} 3580 2640 0 0 {name=l50 lab=PN2B}
C {lab_pin.sym} 3740 2640 0 0 {name=l51 lab=PO2}
C {lab_pin.sym} 3900 2640 0 0 {name=l52 lab=PO2B}
T {busy while either phase
is on. Minimum size,
it drives two gates} 180 2880 0 0 0.2 0.2 {}
T {run falls at once with RST. Once RST is low,
reset holds run low until both phases are off,
so reset always ends in the break-before-make
gap and the next phase is a whole one.
Two in series, so twice the width of a
plain inverter that drives 8 gates} 640 2820 0 0 0.2 0.2 {}
T {drives 14 gates} 1380 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3120 0 0 {name=MBUSYPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3120 0 0 {name=MBUSYPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3600 0 0 {name=MBUSYNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3680 0 0 {name=MBUSYNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 3090 220 3000 {}
N 420 3090 420 3000 {}
N 220 3150 420 3150 {}
N 220 3150 220 3570 {}
N 220 3630 420 3630 {}
N 420 3630 420 3650 {}
N 420 3710 420 3800 {}
N 220 3120 320 3120 {}
N 320 3120 320 3000 {}
N 420 3120 520 3120 {}
N 520 3120 520 3000 {}
N 220 3600 320 3600 {}
N 320 3600 320 3800 {}
N 420 3680 520 3680 {}
N 520 3680 520 3800 {}
N 180 3120 180 3600 {}
N 380 3120 380 3680 {}
N 0 3300 180 3300 {}
N 0 3500 380 3500 {}
N 420 3150 420 3460 {}
C {lab_pin.sym} 0 3300 0 0 {name=l301 lab=phase1_bar}
C {lab_pin.sym} 0 3500 0 0 {name=l302 lab=phase2_bar}
C {lab_pin.sym} 420 3460 0 1 {name=l303 lab=busy}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 3120 0 0 {name=MRUNPA l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 3120 0 0 {name=MRUNPB l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 3260 0 0 {name=MRUNPC l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3560 0 0 {name=MRUNNA l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3680 0 0 {name=MRUNNB l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 3680 0 0 {name=MRUNNC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 3090 720 3000 {}
N 1020 3090 1020 3000 {}
N 720 3150 870 3150 {}
N 870 3150 1020 3150 {}
N 870 3150 870 3230 {}
N 720 3120 820 3120 {}
N 820 3120 820 3000 {}
N 1020 3120 1120 3120 {}
N 1120 3120 1120 3000 {}
N 870 3260 970 3260 {}
N 870 3290 870 3500 {}
N 720 3500 870 3500 {}
N 870 3500 1020 3500 {}
N 1020 3500 1020 3530 {}
N 720 3500 720 3650 {}
N 720 3710 720 3800 {}
N 720 3680 820 3680 {}
N 820 3680 820 3800 {}
N 1020 3590 1020 3650 {}
N 1020 3710 1020 3800 {}
N 1020 3560 1120 3560 {}
N 1020 3680 1120 3680 {}
N 1120 3680 1120 3800 {}
N 1020 3500 1200 3500 {}
C {lab_pin.sym} 680 3120 0 0 {name=l304 lab=reset}
C {lab_pin.sym} 980 3120 0 0 {name=l305 lab=busy}
C {lab_pin.sym} 830 3260 0 0 {name=l306 lab=RST}
C {lab_pin.sym} 970 3260 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 980 3560 0 0 {name=l308 lab=reset}
C {lab_pin.sym} 980 3680 0 0 {name=l309 lab=busy}
C {lab_pin.sym} 680 3680 0 0 {name=l310 lab=RST}
C {lab_pin.sym} 1120 3560 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1200 3500 0 1 {name=l312 lab=run}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3120 0 0 {name=MRSTP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3680 0 0 {name=MRSTN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 3090 1420 3000 {}
N 1420 3710 1420 3800 {}
N 1420 3150 1420 3650 {}
N 1380 3120 1380 3680 {}
N 1420 3120 1520 3120 {}
N 1520 3120 1520 3000 {}
N 1420 3680 1520 3680 {}
N 1520 3680 1520 3800 {}
N 1300 3400 1380 3400 {}
N 1420 3400 1600 3400 {}
C {lab_pin.sym} 1300 3400 0 0 {name=l313 lab=run}
C {lab_pin.sym} 1600 3400 0 1 {name=l314 lab=reset}
