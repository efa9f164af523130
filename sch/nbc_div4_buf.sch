v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=vb}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=an}
C {opin.sym} -400 -100 0 0 {name=p5 lab=y}
C {opin.sym} -400 -60 0 0 {name=p6 lab=yn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=yn}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ne}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {same pair as the latch track pair} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=an}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=ne}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=ne}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=nt}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
T {Nx=3: 3 x 100 uA at the reference density} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=1.0e-6 l=9.37e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1200 -30 0 0 {name=l12 lab=nt}
C {lab_pin.sym} 1200 30 0 0 {name=l13 lab=vss}
T {3 reference units in parallel, 0.25 V degeneration} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=1.0e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 1600 30 0 0 {name=l15 lab=y}
T {1000 ohm: 0.3 V swing} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=1.0e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l16 lab=vcc}
C {lab_pin.sym} 2000 30 0 0 {name=l17 lab=yn}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l18 lab=y}
C {lab_pin.sym} 0 330 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l20 lab=yn}
C {lab_pin.sym} 400 330 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l22 lab=ne}
C {lab_pin.sym} 800 330 0 0 {name=l23 lab=vss}
