v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=pad}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
T {Schmitt receiver for the 100 MHz reference, with a taper to the PFD and TDC} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=sp}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=pad}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {schmitt pull-up pair, 2x the nmos} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=s}
C {lab_pin.sym} 580 0 2 0 {name=l6 lab=pad}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=sp}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {same as M1} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=s}
C {lab_pin.sym} 1180 0 2 0 {name=l10 lab=pad}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=sn}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {schmitt pull-down pair} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=sn}
C {lab_pin.sym} -20 220 2 0 {name=l14 lab=pad}
C {lab_pin.sym} 20 250 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
T {same as M3} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 580 220 2 0 {name=l18 lab=s}
C {lab_pin.sym} 620 190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 220 0 0 {name=l20 lab=vdd}
T {feedback, sets about 0.2 V of hysteresis against M1} 650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 1180 220 2 0 {name=l22 lab=s}
C {lab_pin.sym} 1220 250 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1220 220 0 0 {name=l24 lab=vss}
T {feedback, sets about 0.2 V of hysteresis against M4} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=a}
C {lab_pin.sym} -20 440 2 0 {name=l26 lab=s}
C {lab_pin.sym} 20 410 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=vdd}
T {small first load on the slow schmitt node} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l29 lab=a}
C {lab_pin.sym} 580 440 2 0 {name=l30 lab=s}
C {lab_pin.sym} 620 470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 440 0 0 {name=l32 lab=vss}
T {half the pmos} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=M9 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l33 lab=b}
C {lab_pin.sym} 1180 440 2 0 {name=l34 lab=a}
C {lab_pin.sym} 1220 410 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1220 440 0 0 {name=l36 lab=vdd}
T {taper of 2.5} 1250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=b}
C {lab_pin.sym} -20 660 2 0 {name=l38 lab=a}
C {lab_pin.sym} 20 690 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=l40 lab=vss}
T {half the pmos} 50 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=M11 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l41 lab=out}
C {lab_pin.sym} 580 660 2 0 {name=l42 lab=b}
C {lab_pin.sym} 620 630 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 660 0 0 {name=l44 lab=vdd}
T {about 40 ps edges into 20 fF of dither delay and TDC clock} 650 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=M12 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1180 660 2 0 {name=l46 lab=b}
C {lab_pin.sym} 1220 690 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 660 0 0 {name=l48 lab=vss}
T {half the pmos} 1250 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l49 lab=s}
C {lab_pin.sym} 0 910 0 0 {name=l50 lab=vss}
T {local wire} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 880 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 850 0 0 {name=l51 lab=a}
C {lab_pin.sym} 600 910 0 0 {name=l52 lab=vss}
T {local wire} 630 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=l53 lab=b}
C {lab_pin.sym} 1200 910 0 0 {name=l54 lab=vss}
T {local wire} 1230 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l55 lab=sp}
C {lab_pin.sym} 0 1130 0 0 {name=l56 lab=vss}
T {local wire} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l57 lab=sn}
C {lab_pin.sym} 600 1130 0 0 {name=l58 lab=vss}
T {local wire} 630 1040 0 0 0.2 0.2 {}
