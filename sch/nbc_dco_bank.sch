v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=outp}
C {iopin.sym} -600 -1920 0 0 {name=p3 lab=outn}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=on0}
C {ipin.sym} -600 -1840 0 0 {name=p5 lab=on1}
C {ipin.sym} -600 -1800 0 0 {name=p6 lab=on2}
C {ipin.sym} -600 -1760 0 0 {name=p7 lab=on3}
C {ipin.sym} -600 -1720 0 0 {name=p8 lab=on4}
C {ipin.sym} -600 -1680 0 0 {name=p9 lab=off0}
C {ipin.sym} -600 -1640 0 0 {name=p10 lab=off1}
C {ipin.sym} -600 -1600 0 0 {name=p11 lab=off2}
C {ipin.sym} -600 -1560 0 0 {name=p12 lab=off3}
C {ipin.sym} -600 -1520 0 0 {name=p13 lab=off4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0p model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=x0p}
T {1 units of 2.3 um square, about 8 fF each} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M0p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=x0p}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=on0}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {1 x 1.5 um, Ron well under the cap reactance} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=RU0p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=x0p}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=off0}
T {300 k to the off level, holds the open switch at 0.6 V} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=RD0p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=x0p}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CP0p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=x0p}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C0n model=cap_cmim w=2.3e-6 l=2.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 2000 30 0 0 {name=l14 lab=x0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M0n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l15 lab=x0n}
C {lab_pin.sym} 2380 0 0 0 {name=l16 lab=on0}
C {lab_pin.sym} 2420 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=RU0n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l19 lab=x0n}
C {lab_pin.sym} 2800 30 0 0 {name=l20 lab=off0}
C {sg13g2_pr/rhigh.sym} 3200 0 0 0 {name=RD0n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -30 0 0 {name=l21 lab=x0n}
C {lab_pin.sym} 3200 30 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CP0n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l23 lab=x0n}
C {lab_pin.sym} 3600 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1p model=cap_cmim w=2.3e-6 l=2.3e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 0 430 0 0 {name=l26 lab=x1p}
T {2 units of 2.3 um square, about 8 fF each} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M1p l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=x1p}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=on1}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=vss}
T {2 x 1.5 um, Ron well under the cap reactance} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RU1p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l31 lab=x1p}
C {lab_pin.sym} 800 430 0 0 {name=l32 lab=off1}
T {300 k to the off level, holds the open switch at 0.6 V} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RD1p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l33 lab=x1p}
C {lab_pin.sym} 1200 430 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=CP1p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l35 lab=x1p}
C {lab_pin.sym} 1600 430 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=C1n model=cap_cmim w=2.3e-6 l=2.3e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 2000 430 0 0 {name=l38 lab=x1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M1n l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l39 lab=x1n}
C {lab_pin.sym} 2380 400 0 0 {name=l40 lab=on1}
C {lab_pin.sym} 2420 430 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 400 0 0 {name=RU1n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 370 0 0 {name=l43 lab=x1n}
C {lab_pin.sym} 2800 430 0 0 {name=l44 lab=off1}
C {sg13g2_pr/rhigh.sym} 3200 400 0 0 {name=RD1n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l45 lab=x1n}
C {lab_pin.sym} 3200 430 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=CP1n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l47 lab=x1n}
C {lab_pin.sym} 3600 430 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2p model=cap_cmim w=2.3e-6 l=2.3e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l49 lab=outp}
C {lab_pin.sym} 0 830 0 0 {name=l50 lab=x2p}
T {4 units of 2.3 um square, about 8 fF each} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M2p l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l51 lab=x2p}
C {lab_pin.sym} 380 800 0 0 {name=l52 lab=on2}
C {lab_pin.sym} 420 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l54 lab=vss}
T {4 x 1.5 um, Ron well under the cap reactance} 440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=RU2p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l55 lab=x2p}
C {lab_pin.sym} 800 830 0 0 {name=l56 lab=off2}
T {300 k to the off level, holds the open switch at 0.6 V} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 800 0 0 {name=RD2p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 770 0 0 {name=l57 lab=x2p}
C {lab_pin.sym} 1200 830 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=CP2p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l59 lab=x2p}
C {lab_pin.sym} 1600 830 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=C2n model=cap_cmim w=2.3e-6 l=2.3e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 2000 830 0 0 {name=l62 lab=x2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M2n l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l63 lab=x2n}
C {lab_pin.sym} 2380 800 0 0 {name=l64 lab=on2}
C {lab_pin.sym} 2420 830 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 800 0 0 {name=RU2n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 770 0 0 {name=l67 lab=x2n}
C {lab_pin.sym} 2800 830 0 0 {name=l68 lab=off2}
C {sg13g2_pr/rhigh.sym} 3200 800 0 0 {name=RD2n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 770 0 0 {name=l69 lab=x2n}
C {lab_pin.sym} 3200 830 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 800 0 0 {name=CP2n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 770 0 0 {name=l71 lab=x2n}
C {lab_pin.sym} 3600 830 0 0 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C3p model=cap_cmim w=2.3e-6 l=2.3e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 0 1230 0 0 {name=l74 lab=x3p}
T {8 units of 2.3 um square, about 8 fF each} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M3p l=0.13u w=1.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l75 lab=x3p}
C {lab_pin.sym} 380 1200 0 0 {name=l76 lab=on3}
C {lab_pin.sym} 420 1230 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l78 lab=vss}
T {8 x 1.5 um, Ron well under the cap reactance} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=RU3p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l79 lab=x3p}
C {lab_pin.sym} 800 1230 0 0 {name=l80 lab=off3}
T {300 k to the off level, holds the open switch at 0.6 V} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=RD3p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l81 lab=x3p}
C {lab_pin.sym} 1200 1230 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CP3p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l83 lab=x3p}
C {lab_pin.sym} 1600 1230 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=C3n model=cap_cmim w=2.3e-6 l=2.3e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l85 lab=outn}
C {lab_pin.sym} 2000 1230 0 0 {name=l86 lab=x3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M3n l=0.13u w=1.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l87 lab=x3n}
C {lab_pin.sym} 2380 1200 0 0 {name=l88 lab=on3}
C {lab_pin.sym} 2420 1230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l90 lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 1200 0 0 {name=RU3n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1170 0 0 {name=l91 lab=x3n}
C {lab_pin.sym} 2800 1230 0 0 {name=l92 lab=off3}
C {sg13g2_pr/rhigh.sym} 3200 1200 0 0 {name=RD3n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1170 0 0 {name=l93 lab=x3n}
C {lab_pin.sym} 3200 1230 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1200 0 0 {name=CP3n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 0 {name=l95 lab=x3n}
C {lab_pin.sym} 3600 1230 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=C4p model=cap_cmim w=2.3e-6 l=2.3e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 0 1630 0 0 {name=l98 lab=x4p}
T {16 units of 2.3 um square, about 8 fF each} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=M4p l=0.13u w=1.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l99 lab=x4p}
C {lab_pin.sym} 380 1600 0 0 {name=l100 lab=on4}
C {lab_pin.sym} 420 1630 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 420 1600 0 0 {name=l102 lab=vss}
T {16 x 1.5 um, Ron well under the cap reactance} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 1600 0 0 {name=RU4p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1570 0 0 {name=l103 lab=x4p}
C {lab_pin.sym} 800 1630 0 0 {name=l104 lab=off4}
T {300 k to the off level, holds the open switch at 0.6 V} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1600 0 0 {name=RD4p w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l105 lab=x4p}
C {lab_pin.sym} 1200 1630 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1600 0 0 {name=CP4p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l107 lab=x4p}
C {lab_pin.sym} 1600 1630 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=C4n model=cap_cmim w=2.3e-6 l=2.3e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l109 lab=outn}
C {lab_pin.sym} 2000 1630 0 0 {name=l110 lab=x4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=M4n l=0.13u w=1.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l111 lab=x4n}
C {lab_pin.sym} 2380 1600 0 0 {name=l112 lab=on4}
C {lab_pin.sym} 2420 1630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2420 1600 0 0 {name=l114 lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 1600 0 0 {name=RU4n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 1570 0 0 {name=l115 lab=x4n}
C {lab_pin.sym} 2800 1630 0 0 {name=l116 lab=off4}
C {sg13g2_pr/rhigh.sym} 3200 1600 0 0 {name=RD4n w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1570 0 0 {name=l117 lab=x4n}
C {lab_pin.sym} 3200 1630 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 1600 0 0 {name=CP4n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 1570 0 0 {name=l119 lab=x4n}
C {lab_pin.sym} 3600 1630 0 0 {name=l120 lab=vss}
