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
T {Latch receiver for the 100 MHz reference, with a taper to the PFD and TDC} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lM1t lab=vdd}
C {lab_pin.sym} -20 0 2 0 {name=lM1g lab=pad}
C {lab_pin.sym} 20 30 0 0 {name=lM1d lab=s}
C {lab_pin.sym} 20 0 0 0 {name=lM1b lab=vdd}
T {input pull-up, 2x the nmos} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=lM2t lab=vdd}
C {lab_pin.sym} 580 0 2 0 {name=lM2g lab=a}
C {lab_pin.sym} 620 30 0 0 {name=lM2d lab=s}
C {lab_pin.sym} 620 0 0 0 {name=lM2b lab=vdd}
T {feedback holds s while pad crosses, sets the upper threshold} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=lM3t lab=s}
C {lab_pin.sym} 1180 0 2 0 {name=lM3g lab=pad}
C {lab_pin.sym} 1220 30 0 0 {name=lM3d lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=lM3b lab=vss}
T {input pull-down} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=lM4t lab=s}
C {lab_pin.sym} -20 220 2 0 {name=lM4g lab=a}
C {lab_pin.sym} 20 250 0 0 {name=lM4d lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=lM4b lab=vss}
T {feedback, half of M2, sets the lower threshold} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=lM5t lab=vdd}
C {lab_pin.sym} 580 220 2 0 {name=lM5g lab=s}
C {lab_pin.sym} 620 250 0 0 {name=lM5d lab=a}
C {lab_pin.sym} 620 220 0 0 {name=lM5b lab=vdd}
T {small first load on s, drives the feedback} 650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=lM6t lab=a}
C {lab_pin.sym} 1180 220 2 0 {name=lM6g lab=s}
C {lab_pin.sym} 1220 250 0 0 {name=lM6d lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=lM6b lab=vss}
T {half the pmos} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=lM7t lab=vdd}
C {lab_pin.sym} -20 440 2 0 {name=lM7g lab=a}
C {lab_pin.sym} 20 470 0 0 {name=lM7d lab=b}
C {lab_pin.sym} 20 440 0 0 {name=lM7b lab=vdd}
T {taper of 1.5 only: a slower b keeps the output stage from kicking out past the rails} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=lM8t lab=b}
C {lab_pin.sym} 580 440 2 0 {name=lM8g lab=a}
C {lab_pin.sym} 620 470 0 0 {name=lM8d lab=vss}
C {lab_pin.sym} 620 440 0 0 {name=lM8b lab=vss}
T {half the pmos} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=M9 l=0.13u w=6.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=lM9t lab=vdd}
C {lab_pin.sym} 1180 440 2 0 {name=lM9g lab=b}
C {lab_pin.sym} 1220 470 0 0 {name=lM9d lab=out}
C {lab_pin.sym} 1220 440 0 0 {name=lM9b lab=vdd}
T {about 35 ps edges into 20 fF of dither delay and TDC clock} 1250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M10 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=lM10t lab=out}
C {lab_pin.sym} -20 660 2 0 {name=lM10g lab=b}
C {lab_pin.sym} 20 690 0 0 {name=lM10d lab=vss}
C {lab_pin.sym} 20 660 0 0 {name=lM10b lab=vss}
T {half the pmos} 50 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 660 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 630 0 0 {name=lC1a lab=s}
C {lab_pin.sym} 600 690 0 0 {name=lC1b lab=vss}
T {local wire} 630 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 660 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=lC2a lab=a}
C {lab_pin.sym} 1200 690 0 0 {name=lC2b lab=vss}
T {local wire} 1230 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=lC3a lab=b}
C {lab_pin.sym} 0 910 0 0 {name=lC3b lab=vss}
T {local wire} 30 820 0 0 0.2 0.2 {}
