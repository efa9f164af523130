v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML buffer with followers to the clock level} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=vb}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=an}
C {opin.sym} -400 -100 0 0 {name=p5 lab=y}
C {opin.sym} -400 -60 0 0 {name=p6 lab=yn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ne}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {Nx=1 at 0.3 mA, near peak speed for its size} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=xp}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=an}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=ne}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1.0e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l8 lab=vcc}
C {lab_pin.sym} 800 30 0 0 {name=l9 lab=xn}
T {1 kohm: 0.3 V swing at 0.3 mA} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=1.0e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 1200 30 0 0 {name=l11 lab=xp}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1620 -30 0 0 {name=l12 lab=ne}
C {lab_pin.sym} 1580 0 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 1620 30 0 0 {name=l14 lab=nt3}
C {lab_pin.sym} 1620 0 0 0 {name=l15 lab=vss}
T {Nx=3: 3 x 100 uA at the reference density} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R3 w=1.0e-6 l=9.37e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
C {lab_pin.sym} 2000 -30 0 0 {name=l16 lab=nt3}
C {lab_pin.sym} 2000 30 0 0 {name=l17 lab=vss}
T {3 reference units in parallel, 0.25 V degeneration} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 0 {name=l18 lab=vcc}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=xp}
C {lab_pin.sym} 20 330 0 0 {name=l20 lab=y}
C {lab_pin.sym} 20 300 0 0 {name=l21 lab=vss}
T {follower to the clock level} 40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 0 {name=l22 lab=vcc}
C {lab_pin.sym} 380 300 0 0 {name=l23 lab=xn}
C {lab_pin.sym} 420 330 0 0 {name=l24 lab=yn}
C {lab_pin.sym} 420 300 0 0 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 300 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 270 0 0 {name=l26 lab=y}
C {lab_pin.sym} 780 300 0 0 {name=l27 lab=vb}
C {lab_pin.sym} 820 330 0 0 {name=l28 lab=nt6}
C {lab_pin.sym} 820 300 0 0 {name=l29 lab=vss}
T {Nx=2: 2 x 100 uA at the reference density} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R6 w=1.0e-6 l=9.37e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1200 270 0 0 {name=l30 lab=nt6}
C {lab_pin.sym} 1200 330 0 0 {name=l31 lab=vss}
T {2 reference units in parallel, 0.25 V degeneration} 1240 350 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 270 0 0 {name=l32 lab=yn}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=vb}
C {lab_pin.sym} 1620 330 0 0 {name=l34 lab=nt7}
C {lab_pin.sym} 1620 300 0 0 {name=l35 lab=vss}
T {Nx=2: 2 x 100 uA at the reference density} 1640 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R7 w=1.0e-6 l=9.37e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2000 270 0 0 {name=l36 lab=nt7}
C {lab_pin.sym} 2000 330 0 0 {name=l37 lab=vss}
T {2 reference units in parallel, 0.25 V degeneration} 2040 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l38 lab=xp}
C {lab_pin.sym} 0 630 0 0 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l40 lab=xn}
C {lab_pin.sym} 400 630 0 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l42 lab=y}
C {lab_pin.sym} 800 630 0 0 {name=l43 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l44 lab=yn}
C {lab_pin.sym} 1200 630 0 0 {name=l45 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l46 lab=ne}
C {lab_pin.sym} 1600 630 0 0 {name=l47 lab=vss}
