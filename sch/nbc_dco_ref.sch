v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2040 0 0 {name=p6 lab=vcc}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -1920 0 0 {name=p3 lab=vbt}
C {iopin.sym} -600 -1880 0 0 {name=p4 lab=vbl}
C {iopin.sym} -600 -1840 0 0 {name=p5 lab=sink}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QTR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vbt}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbt}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=etr}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {input tail reference, 125 uA} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RTR w=1e-06 l=1.428e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=etr}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=vss}
T {8 x 470 ohm, same drop as the tails} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QLR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=vbl}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=vbl}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=elr}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {latch tail reference, a quarter of a tail} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RLR w=1e-06 l=2.449e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=elr}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {4 x 1.6 kohm} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MC l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 lab=vbl}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1620 30 0 0 {name=l15 lab=sink}
C {lab_pin.sym} 1620 0 0 0 {name=l16 lab=vss}
T {cascode, holds the lv DAC below 0.6 V} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CDT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=vbt}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=vss}
T {0.6 pF on the input tail line} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l19 lab=vbt}
C {lab_pin.sym} 2400 30 0 0 {name=l20 lab=vss}
T {wire estimate} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l21 lab=vbl}
C {lab_pin.sym} 2800 30 0 0 {name=l22 lab=vss}
T {wire estimate} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l23 lab=etr}
C {lab_pin.sym} 3200 30 0 0 {name=l24 lab=vss}
T {wire estimate} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l25 lab=elr}
C {lab_pin.sym} 3600 30 0 0 {name=l26 lab=vss}
T {wire estimate} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RXR w=1e-06 l=1.545e-04 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l27 lab=vcc}
C {lab_pin.sym} 800 430 0 0 {name=l28 lab=elr}
T {4 x the 10 kohm bleed of a tail, so the mirror ratio holds} 840 340 0 0 0.2 0.2 {}
