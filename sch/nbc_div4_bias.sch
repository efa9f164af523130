v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tail and converter references} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=ib_cml}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=ib_conv}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=ib_cml}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib_cml}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ne}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {reference diode, the unit of every CML tail} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R0 w=1.0e-6 l=9.37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=ne}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=vss}
T {2.5 kohm: 0.25 V at 100 uA, so tails track 1/R} 440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C0 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l6 lab=ib_cml}
C {lab_pin.sym} 800 30 0 0 {name=l7 lab=vss}
T {150 fF: holds the base line against tail kickback} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M0 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l8 lab=ib_conv}
C {lab_pin.sym} 1180 0 0 0 {name=l9 lab=ib_conv}
C {lab_pin.sym} 1220 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l11 lab=vss}
T {4/1 diode, a quarter of each converter tail} 1240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l12 lab=ib_conv}
C {lab_pin.sym} 1600 30 0 0 {name=l13 lab=vss}
T {96 fF on the converter gate line} 1640 50 0 0 0.15 0.15 {}
