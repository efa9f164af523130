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
T {follower, isolates the CML output from the coupling cap} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l4 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=an}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=fan}
C {lab_pin.sym} 420 0 0 0 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l8 lab=fa}
C {lab_pin.sym} 800 30 0 0 {name=l9 lab=sa}
T {15.2 kohm in two units: 0.1 mA follower load, its mismatch is blocked by C1} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R3 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l10 lab=sa}
C {lab_pin.sym} 1200 30 0 0 {name=l11 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l12 lab=fan}
C {lab_pin.sym} 1600 30 0 0 {name=l13 lab=san}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R4 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l14 lab=san}
C {lab_pin.sym} 2000 30 0 0 {name=l15 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l16 lab=fa}
C {lab_pin.sym} 0 330 0 0 {name=l17 lab=ga}
T {100 fF coupling: no DC shift, so no offset from followers or loads} 40 350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l18 lab=fan}
C {lab_pin.sym} 400 330 0 0 {name=l19 lab=gan}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R5 w=0.5e-6 l=7.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l20 lab=ga}
C {lab_pin.sym} 800 330 0 0 {name=l21 lab=vg}
T {3.85 kohm: 0.5 ns with C1 and the gate, settled within the first I cycles} 840 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R6 w=0.5e-6 l=7.23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l22 lab=gan}
C {lab_pin.sym} 1200 330 0 0 {name=l23 lab=vg}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=R7 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 1600 330 0 0 {name=l25 lab=vg}
T {divider: gates at 2/3 of vdd, 53 uA} 1640 350 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R8 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l26 lab=vg}
C {lab_pin.sym} 2000 330 0 0 {name=l27 lab=vb1}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=R9 w=0.5e-6 l=14.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l28 lab=vb1}
C {lab_pin.sym} 2400 330 0 0 {name=l29 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M3 l=0.26u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l30 lab=da}
C {lab_pin.sym} -20 600 0 0 {name=l31 lab=gan}
C {lab_pin.sym} 20 630 0 0 {name=l32 lab=ts}
C {lab_pin.sym} 20 600 0 0 {name=l33 lab=vss}
T {input pair, 8 times the area of a 4/0.13 pair for its offset} 40 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M4 l=0.26u w=16.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l34 lab=db}
C {lab_pin.sym} 380 600 0 0 {name=l35 lab=ga}
C {lab_pin.sym} 420 630 0 0 {name=l36 lab=ts}
C {lab_pin.sym} 420 600 0 0 {name=l37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M5 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l38 lab=ts}
C {lab_pin.sym} 780 600 0 0 {name=l39 lab=vbc}
C {lab_pin.sym} 820 630 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l41 lab=vss}
T {4:1 with the 4/1 diode, 0.4 mA tail: the delay follows the tail current, and 0.2 mA was too slow at -40 C} 840 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M6 l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l42 lab=da}
C {lab_pin.sym} 1180 600 0 0 {name=l43 lab=da}
C {lab_pin.sym} 1220 570 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1220 600 0 0 {name=l45 lab=vdd}
T {mirror load, 8 times the area for its offset} 1240 650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M7 l=0.26u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l46 lab=db}
C {lab_pin.sym} 1580 600 0 0 {name=l47 lab=da}
C {lab_pin.sym} 1620 570 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l49 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l50 lab=o1}
C {lab_pin.sym} -20 900 0 0 {name=l51 lab=db}
C {lab_pin.sym} 20 930 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l53 lab=vss}
T {first inverter; the PMOS, which starts the rising edge, at 0.26 um for its offset; the NMOS at 2 um puts its threshold nearer the middle of db at -40 C} 40 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M9 l=0.26u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 380 900 0 0 {name=l55 lab=db}
C {lab_pin.sym} 420 870 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 420 900 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M10 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l58 lab=yb}
C {lab_pin.sym} 780 900 0 0 {name=l59 lab=o1}
C {lab_pin.sym} 820 930 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l61 lab=vss}
T {second inverter, weak so the edge into the output is slow; 0.26 um for its offset} 840 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l62 lab=yb}
C {lab_pin.sym} 1180 900 0 0 {name=l63 lab=o1}
C {lab_pin.sym} 1220 870 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M12 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l66 lab=y}
C {lab_pin.sym} 1580 900 0 0 {name=l67 lab=yb}
C {lab_pin.sym} 1620 930 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l69 lab=vss}
T {output for an inv_4 load} 1640 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 0 {name=l70 lab=y}
C {lab_pin.sym} 1980 900 0 0 {name=l71 lab=yb}
C {lab_pin.sym} 2020 870 0 0 {name=l72 lab=vdd}
C {lab_pin.sym} 2020 900 0 0 {name=l73 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l74 lab=fa}
C {lab_pin.sym} 0 1230 0 0 {name=l75 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l76 lab=fan}
C {lab_pin.sym} 400 1230 0 0 {name=l77 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l78 lab=ga}
C {lab_pin.sym} 800 1230 0 0 {name=l79 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l80 lab=gan}
C {lab_pin.sym} 1200 1230 0 0 {name=l81 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l82 lab=da}
C {lab_pin.sym} 1600 1230 0 0 {name=l83 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l84 lab=db}
C {lab_pin.sym} 2000 1230 0 0 {name=l85 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l86 lab=ts}
C {lab_pin.sym} 0 1530 0 0 {name=l87 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l88 lab=o1}
C {lab_pin.sym} 400 1530 0 0 {name=l89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l90 lab=yb}
C {lab_pin.sym} 800 1530 0 0 {name=l91 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l92 lab=y}
C {lab_pin.sym} 1200 1530 0 0 {name=l93 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1500 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 0 {name=l94 lab=vg}
C {lab_pin.sym} 1600 1530 0 0 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 1500 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l96 lab=sa}
C {lab_pin.sym} 2000 1530 0 0 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l98 lab=san}
C {lab_pin.sym} 0 1830 0 0 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l100 lab=vb1}
C {lab_pin.sym} 400 1830 0 0 {name=l101 lab=vss}
T {M4 3 % wider than M3: about 3 mV of designed offset, so that y rests high when the inputs stand balanced at DC} 440 650 0 0 0.15 0.15 {}
