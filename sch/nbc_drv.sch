v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=in}
C {opin.sym} -400 -180 0 0 {name=p4 lab=out}
T {Tapered output driver for the I or Q clock into 150 fF} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {about 2 fF on the converter output} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 580 0 2 0 {name=l6 lab=in}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {half the pmos} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l9 lab=b}
C {lab_pin.sym} 1180 0 2 0 {name=l10 lab=a}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vdd}
T {taper of 3} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l13 lab=b}
C {lab_pin.sym} -20 220 2 0 {name=l14 lab=a}
C {lab_pin.sym} 20 250 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=vss}
T {half the pmos} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M5 l=0.13u w=9.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=l17 lab=c}
C {lab_pin.sym} 580 220 2 0 {name=l18 lab=b}
C {lab_pin.sym} 620 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l20 lab=vdd}
T {taper of 3} 650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M6 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l21 lab=c}
C {lab_pin.sym} 1180 220 2 0 {name=l22 lab=b}
C {lab_pin.sym} 1220 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=l24 lab=vss}
T {half the pmos} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7 l=0.13u w=27.0u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 440 2 0 {name=l26 lab=c}
C {lab_pin.sym} 20 410 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=vdd}
T {about 40 ps edges into 150 fF at tt} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M8 l=0.13u w=13.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l29 lab=out}
C {lab_pin.sym} 580 440 2 0 {name=l30 lab=c}
C {lab_pin.sym} 620 470 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 620 440 0 0 {name=l32 lab=vss}
T {half the pmos} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 440 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 410 0 0 {name=l33 lab=a}
C {lab_pin.sym} 1200 470 0 0 {name=l34 lab=vss}
T {local wire} 1230 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l35 lab=b}
C {lab_pin.sym} 0 690 0 0 {name=l36 lab=vss}
T {local wire} 30 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 660 0 0 {name=C3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 630 0 0 {name=l37 lab=c}
C {lab_pin.sym} 600 690 0 0 {name=l38 lab=vss}
T {wire across the wide output devices} 630 600 0 0 0.2 0.2 {}
