v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -1840 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -1800 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -1760 0 0 {name=p7 lab=vbt}
C {ipin.sym} -600 -1720 0 0 {name=p8 lab=vbl}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RLP w=1e-06 l=3.477e-05 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=outp}
T {250 ohm rsil load, 0.25 V swing at 1 mA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 0 0 0 {name=RLN w=1e-06 l=3.477e-05 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=outn}
T {250 ohm rsil load, 0.25 V swing at 1 mA} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l5 lab=outn}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 820 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=vss}
T {one emitter, 1 mA peak near peak fT} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {one emitter, 1 mA peak near peak fT} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=outn}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=latch}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {latch pair, 0.05 to 0.46 mA over code, corner and temperature} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=latch}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {latch pair, 0.05 to 0.46 mA over code, corner and temperature} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=vbt}
C {lab_pin.sym} 2420 30 0 0 {name=l23 lab=et}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=vss}
T {input tail, 8x the reference diode} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=RT w=4e-06 l=6.972e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l25 lab=et}
C {lab_pin.sym} 2800 30 0 0 {name=l26 lab=vss}
T {470 ohm, 0.47 V degeneration at 1 mA} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=QL model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 3220 -30 0 0 {name=l27 lab=latch}
C {lab_pin.sym} 3180 0 0 0 {name=l28 lab=vbl}
C {lab_pin.sym} 3220 30 0 0 {name=l29 lab=el}
C {lab_pin.sym} 3220 0 0 0 {name=l30 lab=vss}
T {latch tail, 4x the reference diode, so the reference takes a quarter} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=RL w=1e-06 l=5.919e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=l31 lab=el}
C {lab_pin.sym} 3600 30 0 0 {name=l32 lab=vss}
T {1.6 kohm; with RX the drop stays 0.36 to 1.0 V over code, corner and temperature} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=C1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l34 lab=vss}
T {wire estimate} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l35 lab=outn}
C {lab_pin.sym} 400 430 0 0 {name=l36 lab=vss}
T {wire estimate} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 800 430 0 0 {name=l38 lab=vss}
T {wire estimate} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l39 lab=latch}
C {lab_pin.sym} 1200 430 0 0 {name=l40 lab=vss}
T {wire estimate} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l41 lab=et}
C {lab_pin.sym} 1600 430 0 0 {name=l42 lab=vss}
T {wire estimate} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l43 lab=el}
C {lab_pin.sym} 2000 430 0 0 {name=l44 lab=vss}
T {wire estimate} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RX w=1e-06 l=3.843e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 2400 430 0 0 {name=l46 lab=el}
T {10 kohm bleed into RL: holds the latch tail above 0.35 V at its least current and lets RL be small enough that it stays out of saturation at its most} 2440 340 0 0 0.2 0.2 {}
