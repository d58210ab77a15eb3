v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each leg is two bent rppd in series, 1.5 MOhm in all; with 2 Cf + 1 pF per side the corner is 8 kHz} -100 -300 0 0 0.3 0.3 {}
T {Cf split in two halves with opposite plates so that both outputs see the same bottom-plate parasitic} 300 -300 0 0 0.3 0.3 {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=ZP}
C {ipin.sym} -300 -380 0 0 {name=p2 lab=ZN}
C {opin.sym} -300 -360 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -340 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=R1 w=0.5e-6 l=49.1e-6 model=rppd body=VSS spiceprefix=X b=29 m=1}
C {lab_pin.sym} 0 -190 0 0 {name=l1 lab=ZP}
C {lab_pin.sym} 0 -130 0 0 {name=l2 lab=MIDP}
C {sg13g2_pr/rppd.sym} 0 -60 0 0 {name=R2 w=0.5e-6 l=49.1e-6 model=rppd body=VSS spiceprefix=X b=29 m=1}
C {lab_pin.sym} 0 -90 0 0 {name=l3 lab=MIDP}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=OUTP}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=R3 w=0.5e-6 l=49.1e-6 model=rppd body=VSS spiceprefix=X b=29 m=1}
C {lab_pin.sym} 0 30 0 0 {name=l5 lab=ZN}
C {lab_pin.sym} 0 90 0 0 {name=l6 lab=MIDN}
C {sg13g2_pr/rppd.sym} 0 160 0 0 {name=R4 w=0.5e-6 l=49.1e-6 model=rppd body=VSS spiceprefix=X b=29 m=1}
C {lab_pin.sym} 0 130 0 0 {name=l7 lab=MIDN}
C {lab_pin.sym} 0 190 0 0 {name=l8 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 400 -60 0 0 {name=C1 model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -90 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 400 -30 0 0 {name=l10 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 400 100 0 0 {name=C2 model=cap_cmim w=44.6e-6 l=44.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 400 130 0 0 {name=l12 lab=OUTP}
C {capa.sym} 600 0 0 0 {name=C3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=VSS}
C {capa.sym} 700 0 0 0 {name=C4 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=VSS}
C {capa.sym} 800 0 0 0 {name=C5 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=ZP}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=VSS}
C {capa.sym} 900 0 0 0 {name=C6 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 900 -30 0 0 {name=l19 lab=ZN}
C {lab_pin.sym} 900 30 0 0 {name=l20 lab=VSS}
