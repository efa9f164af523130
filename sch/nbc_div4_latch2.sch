v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML latch, stacked clock} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p2 lab=vb}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=ck}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=ckn}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=d}
C {ipin.sym} -400 -60 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -20 0 0 {name=p7 lab=q}
C {opin.sym} -400 20 0 0 {name=p8 lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=qn}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=e1}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {track pair} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=q}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=dn}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=e1}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 0 {name=l8 lab=qn}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=q}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=e2}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=vss}
T {hold pair} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=e2}
C {lab_pin.sym} 1220 0 0 0 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 lab=e1}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ck}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=et}
C {lab_pin.sym} 1620 0 0 0 {name=l19 lab=vss}
T {clock pair, transparent with ck high} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 lab=e2}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ckn}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=et}
C {lab_pin.sym} 2020 0 0 0 {name=l23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=et}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=vb}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=nt}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=vss}
T {Nx=2: 2 x 100 uA at the reference density} 40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R7 w=1.0e-6 l=9.37e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 400 270 0 0 {name=l28 lab=nt}
C {lab_pin.sym} 400 330 0 0 {name=l29 lab=vss}
T {2 reference units in parallel, 0.25 V degeneration} 440 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1 w=1.0e-6 l=5.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 800 330 0 0 {name=l31 lab=q}
T {1500 ohm: 0.3 V swing} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R2 w=1.0e-6 l=5.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l32 lab=vcc}
C {lab_pin.sym} 1200 330 0 0 {name=l33 lab=qn}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l34 lab=q}
C {lab_pin.sym} 1600 330 0 0 {name=l35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l36 lab=qn}
C {lab_pin.sym} 2000 330 0 0 {name=l37 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l38 lab=e1}
C {lab_pin.sym} 0 630 0 0 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l40 lab=e2}
C {lab_pin.sym} 400 630 0 0 {name=l41 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l42 lab=et}
C {lab_pin.sym} 800 630 0 0 {name=l43 lab=vss}
