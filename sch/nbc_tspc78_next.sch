v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=q0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=q2}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=q3}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=div8}
C {opin.sym} -400 -60 0 0 {name=p7 lab=d0}
T {Next-state gate of the Johnson counter, self-correcting in both ratios} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=m}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=q0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {nand pull-up, wide enough to hold m against the coupling from d0} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=m}
C {lab_pin.sym} 580 0 2 0 {name=l6 lab=div8}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {same as M1} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=m}
C {lab_pin.sym} 1180 0 2 0 {name=l10 lab=q0}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=sm}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {two in series, equal to the pull-up} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=sm}
C {lab_pin.sym} -20 220 2 0 {name=l14 lab=div8}
C {lab_pin.sym} 20 250 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
T {same as M3} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 580 220 2 0 {name=l18 lab=q3}
C {lab_pin.sym} 620 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l20 lab=vdd}
T {aoi pull-up at the rail, half of M6: sp floats at vdd when q3 rises in the divide-by-7 count, and a narrow M5 leaves less charge on it} 650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=M6 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 0 {name=l21 lab=d0}
C {lab_pin.sym} 1180 220 2 0 {name=l22 lab=q2}
C {lab_pin.sym} 1220 190 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 1220 220 0 0 {name=l24 lab=vdd}
T {aoi pull-up, two in series, 2x2 the nmos} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=d0}
C {lab_pin.sym} -20 440 2 0 {name=l26 lab=m}
C {lab_pin.sym} 20 410 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=vdd}
T {same as M6} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l29 lab=d0}
C {lab_pin.sym} 580 440 2 0 {name=l30 lab=q3}
C {lab_pin.sym} 620 470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 440 0 0 {name=l32 lab=vss}
T {single pull-down branch} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 1180 440 2 0 {name=l34 lab=q2}
C {lab_pin.sym} 1220 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l36 lab=vss}
T {two in series, q2 at the rail: q2 falls only while m is high, so sn is never left floating at vss} 1250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=d0}
C {lab_pin.sym} -20 660 2 0 {name=l38 lab=m}
C {lab_pin.sym} 20 690 0 0 {name=l39 lab=sn}
C {lab_pin.sym} 20 660 0 0 {name=l40 lab=vss}
T {same as M9, next to d0} 50 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 660 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 630 0 0 {name=l41 lab=m}
C {lab_pin.sym} 600 690 0 0 {name=l42 lab=vss}
T {short local wire} 630 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 660 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l43 lab=d0}
C {lab_pin.sym} 1200 690 0 0 {name=l44 lab=vss}
T {wire to the first flop} 1230 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M11 l=0.4u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1780 0 2 0 {name=l62 lab=sp}
C {lab_pin.sym} 1820 30 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l64 lab=vss}
T {gate capacitor of about 5 fF on sp, so q3 rising cannot lift a floating sp far above vdd} 1850 -60 0 0 0.2 0.2 {}
