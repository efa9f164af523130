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
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=e}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {one emitter, as the input pair of nbc_div4_cbuf} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=e}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RE w=1e-06 l=1.908e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=e}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {5 kohm, 0.3 mA} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=C1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=vss}
T {15 fF, the route to the divider} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1600 30 0 0 {name=l14 lab=vss}
T {15 fF, the route to the divider} 1640 -60 0 0 0.2 0.2 {}
