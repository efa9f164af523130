v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=dn}
C {opin.sym} -400 -440 0 0 {name=p5 lab=a}
C {opin.sym} -400 -400 0 0 {name=p6 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1.0u: both NAND gates equal, so neither input is favoured; wide, so that a 10 ps lead is resolved before the capture} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {1.0u: stacked pull-down, input on top for the faster decision} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=na}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=b}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=a}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=b}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MN4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=a}
C {lab_pin.sym} 620 290 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 260 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l33 lab=a}
C {lab_pin.sym} 900 290 0 0 {name=l34 lab=vss}
T {cross-coupling wire} 920 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 260 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 230 0 0 {name=l35 lab=b}
C {lab_pin.sym} 1200 290 0 0 {name=l36 lab=vss}
T {cross-coupling wire} 1220 190 0 0 0.2 0.2 {}
T {Cross-coupled NAND latch: the first rising input pulls its own output low (a low when up came first). Exactly one output falls, and that edge starts the chain.} 0 520 0 0 0.25 0.25 {}
