v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=b}
C {opin.sym} -400 -440 0 0 {name=p5 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1.0u: split stacks, a at the bottom in one and b in the other} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=na}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {falling edge starts the capture clock} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {1.0u: rising edge only at reset, not timed} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=y}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l25 lab=y}
C {lab_pin.sym} 0 550 0 0 {name=l26 lab=vss}
T {wire to the clock buffers} 20 450 0 0 0.2 0.2 {}
T {NAND of up and dn with equal paths from both inputs: y falls when the later of them rises} 0 780 0 0 0.25 0.25 {}
