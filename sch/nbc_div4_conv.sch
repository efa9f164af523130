v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vcc}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=vbc}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=a}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=an}
C {opin.sym} -400 -60 0 0 {name=p6 lab=y}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l0 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=fa}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
T {follower, 0.1 mA from the sink} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=an}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=fan}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l8 lab=fa}
C {lab_pin.sym} 800 30 0 0 {name=l9 lab=ga}
T {7.6 kohm: 0.76 V shift at 100 uA, follows 1/R} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l10 lab=fan}
C {lab_pin.sym} 1200 30 0 0 {name=l11 lab=gan}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l12 lab=fa}
C {lab_pin.sym} 1600 30 0 0 {name=l13 lab=ga}
T {100 fF: passes the edge around the shift} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l14 lab=fan}
C {lab_pin.sym} 2000 30 0 0 {name=l15 lab=gan}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l16 lab=ga}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=vbc}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l19 lab=vss}
T {1:1 with the diode, 0.1 mA} 40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l20 lab=gan}
C {lab_pin.sym} 380 300 0 0 {name=l21 lab=vbc}
C {lab_pin.sym} 420 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l24 lab=da}
C {lab_pin.sym} 780 300 0 0 {name=l25 lab=gan}
C {lab_pin.sym} 820 330 0 0 {name=l26 lab=ts}
C {lab_pin.sym} 820 300 0 0 {name=l27 lab=vss}
T {input pair, gates near 0.8 V} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l28 lab=db}
C {lab_pin.sym} 1180 300 0 0 {name=l29 lab=ga}
C {lab_pin.sym} 1220 330 0 0 {name=l30 lab=ts}
C {lab_pin.sym} 1220 300 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l32 lab=ts}
C {lab_pin.sym} 1580 300 0 0 {name=l33 lab=vbc}
C {lab_pin.sym} 1620 330 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l35 lab=vss}
T {2:1, 0.2 mA tail} 1640 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l36 lab=da}
C {lab_pin.sym} 1980 300 0 0 {name=l37 lab=da}
C {lab_pin.sym} 2020 270 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l39 lab=vdd}
T {mirror load} 2040 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l40 lab=db}
C {lab_pin.sym} -20 600 0 0 {name=l41 lab=da}
C {lab_pin.sym} 20 570 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l43 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l44 lab=o1}
C {lab_pin.sym} 380 600 0 0 {name=l45 lab=db}
C {lab_pin.sym} 420 630 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l47 lab=vss}
T {first inverter} 440 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l48 lab=o1}
C {lab_pin.sym} 780 600 0 0 {name=l49 lab=db}
C {lab_pin.sym} 820 570 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l52 lab=yb}
C {lab_pin.sym} 1180 600 0 0 {name=l53 lab=o1}
C {lab_pin.sym} 1220 630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l55 lab=vss}
T {second inverter, weak so the edge into the output is slow} 1240 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l56 lab=yb}
C {lab_pin.sym} 1580 600 0 0 {name=l57 lab=o1}
C {lab_pin.sym} 1620 570 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l60 lab=y}
C {lab_pin.sym} 1980 600 0 0 {name=l61 lab=yb}
C {lab_pin.sym} 2020 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l63 lab=vss}
T {output for an inv_4 load} 2040 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l64 lab=y}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=yb}
C {lab_pin.sym} 20 870 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 900 0 0 {name=l67 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l68 lab=fa}
C {lab_pin.sym} 400 930 0 0 {name=l69 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 870 0 0 {name=l70 lab=fan}
C {lab_pin.sym} 800 930 0 0 {name=l71 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l72 lab=ga}
C {lab_pin.sym} 1200 930 0 0 {name=l73 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 900 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l74 lab=gan}
C {lab_pin.sym} 1600 930 0 0 {name=l75 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 900 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l76 lab=da}
C {lab_pin.sym} 2000 930 0 0 {name=l77 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l78 lab=db}
C {lab_pin.sym} 0 1230 0 0 {name=l79 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l80 lab=ts}
C {lab_pin.sym} 400 1230 0 0 {name=l81 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l82 lab=o1}
C {lab_pin.sym} 800 1230 0 0 {name=l83 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l84 lab=yb}
C {lab_pin.sym} 1200 1230 0 0 {name=l85 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l86 lab=y}
C {lab_pin.sym} 1600 1230 0 0 {name=l87 lab=vss}
