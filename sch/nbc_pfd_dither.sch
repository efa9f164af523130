v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=dith0}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=dith1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=dith2}
C {opin.sym} -400 -360 0 0 {name=p7 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.3u: weak driver, so the varactors on n move the edge by eighths of a TDC step} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=n}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {0.6u: twice the nmos} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=c0}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=dith0}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {minimum inverter: keeps the varactor kick off the logic} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=c0}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=dith0}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MV0 l=0.22u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=c0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=n}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=c0}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {0.3u/0.22u gate: inverted when c0 is low, about 1/8 step at the input edge; m=1, 2 and 4 for binary weights} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=c1}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=dith1}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l25 lab=c1}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=dith1}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MV1 l=0.22u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l29 lab=c1}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=n}
C {lab_pin.sym} 620 290 0 0 {name=l31 lab=c1}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=vss}
T {m=2: binary weight} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l33 lab=c2}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=dith2}
C {lab_pin.sym} 920 290 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 920 260 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=MP5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=c2}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=dith2}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MV2 l=0.22u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 lab=c2}
C {lab_pin.sym} -20 520 0 0 {name=l42 lab=n}
C {lab_pin.sym} 20 550 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 20 520 0 0 {name=l44 lab=vss}
T {m=4: binary weight} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l45 lab=out}
C {lab_pin.sym} 280 520 0 0 {name=l46 lab=n}
C {lab_pin.sym} 320 550 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 320 520 0 0 {name=l48 lab=vss}
T {0.3u: drives one flip-flop clock input} 340 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 550 0 0 {name=l49 lab=out}
C {lab_pin.sym} 580 520 0 0 {name=l50 lab=n}
C {lab_pin.sym} 620 490 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 620 520 0 0 {name=l52 lab=vdd}
T {0.6u: twice the nmos} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 520 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l53 lab=n}
C {lab_pin.sym} 900 550 0 0 {name=l54 lab=vss}
T {varactor node wire} 920 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 520 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l55 lab=out}
C {lab_pin.sym} 1200 550 0 0 {name=l56 lab=vss}
T {wire to the flip-flop} 1220 450 0 0 0.2 0.2 {}
