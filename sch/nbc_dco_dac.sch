v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2040 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -2000 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -1960 0 0 {name=p3 lab=bias}
C {iopin.sym} -600 -1920 0 0 {name=p4 lab=sink}
C {ipin.sym} -600 -1880 0 0 {name=p5 lab=gs0}
C {ipin.sym} -600 -1840 0 0 {name=p6 lab=gs1}
C {ipin.sym} -600 -1800 0 0 {name=p7 lab=gs2}
C {ipin.sym} -600 -1760 0 0 {name=p8 lab=gs3}
C {ipin.sym} -600 -1720 0 0 {name=p9 lab=gs4}
C {ipin.sym} -600 -1680 0 0 {name=p10 lab=gs5}
C {ipin.sym} -600 -1640 0 0 {name=p11 lab=gs6}
C {ipin.sym} -600 -1600 0 0 {name=p12 lab=gs7}
C {ipin.sym} -600 -1560 0 0 {name=p13 lab=gd0}
C {ipin.sym} -600 -1520 0 0 {name=p14 lab=gd1}
C {ipin.sym} -600 -1480 0 0 {name=p15 lab=gd2}
C {ipin.sym} -600 -1440 0 0 {name=p16 lab=gd3}
C {ipin.sym} -600 -1400 0 0 {name=p17 lab=gd4}
C {ipin.sym} -600 -1360 0 0 {name=p18 lab=gd5}
C {ipin.sym} -600 -1320 0 0 {name=p19 lab=gd6}
C {ipin.sym} -600 -1280 0 0 {name=p20 lab=gd7}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=5u w=0.5u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {40 units, 7 uA in gives a 0.175 uA unit} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MKS l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=sink}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {one unit always in the sink, so the cascode conducts at fine 0} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MKD l=5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=dump}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=bias}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {16 units always in the dump, so the follower conducts at fine 255} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CSINK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=sink}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
T {wire estimate} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CDUMP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=dump}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=vss}
T {wire estimate} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS0 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=d0}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=bias}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
T {1 unit} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MW0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l21 lab=sink}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=gs0}
C {lab_pin.sym} 420 430 0 0 {name=l23 lab=d0}
C {lab_pin.sym} 420 400 0 0 {name=l24 lab=vss}
T {each switch drops about 25 mV at its segment's current} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MD0 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l25 lab=dump}
C {lab_pin.sym} 780 400 0 0 {name=l26 lab=gd0}
C {lab_pin.sym} 820 430 0 0 {name=l27 lab=d0}
C {lab_pin.sym} 820 400 0 0 {name=l28 lab=vss}
T {dump switch equal to the sink switch} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CP0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l29 lab=d0}
C {lab_pin.sym} 1200 430 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MS1 l=5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l31 lab=d1}
C {lab_pin.sym} -20 800 0 0 {name=l32 lab=bias}
C {lab_pin.sym} 20 830 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l34 lab=vss}
T {2 units} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MW1 l=1.73u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l35 lab=sink}
C {lab_pin.sym} 380 800 0 0 {name=l36 lab=gs1}
C {lab_pin.sym} 420 830 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 420 800 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MD1 l=1.73u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l39 lab=dump}
C {lab_pin.sym} 780 800 0 0 {name=l40 lab=gd1}
C {lab_pin.sym} 820 830 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 820 800 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CP1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l43 lab=d1}
C {lab_pin.sym} 1200 830 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS2 l=5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l45 lab=d2}
C {lab_pin.sym} -20 1200 0 0 {name=l46 lab=bias}
C {lab_pin.sym} 20 1230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l48 lab=vss}
T {4 units} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MW2 l=0.87u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l49 lab=sink}
C {lab_pin.sym} 380 1200 0 0 {name=l50 lab=gs2}
C {lab_pin.sym} 420 1230 0 0 {name=l51 lab=d2}
C {lab_pin.sym} 420 1200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MD2 l=0.87u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l53 lab=dump}
C {lab_pin.sym} 780 1200 0 0 {name=l54 lab=gd2}
C {lab_pin.sym} 820 1230 0 0 {name=l55 lab=d2}
C {lab_pin.sym} 820 1200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CP2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l57 lab=d2}
C {lab_pin.sym} 1200 1230 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MS3 l=5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l59 lab=d3}
C {lab_pin.sym} -20 1600 0 0 {name=l60 lab=bias}
C {lab_pin.sym} 20 1630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l62 lab=vss}
T {8 units} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1600 0 0 {name=MW3 l=0.43u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l63 lab=sink}
C {lab_pin.sym} 380 1600 0 0 {name=l64 lab=gs3}
C {lab_pin.sym} 420 1630 0 0 {name=l65 lab=d3}
C {lab_pin.sym} 420 1600 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MD3 l=0.43u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l67 lab=dump}
C {lab_pin.sym} 780 1600 0 0 {name=l68 lab=gd3}
C {lab_pin.sym} 820 1630 0 0 {name=l69 lab=d3}
C {lab_pin.sym} 820 1600 0 0 {name=l70 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=CP3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1570 0 0 {name=l71 lab=d3}
C {lab_pin.sym} 1200 1630 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MS4 l=5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l73 lab=d4}
C {lab_pin.sym} -20 2000 0 0 {name=l74 lab=bias}
C {lab_pin.sym} 20 2030 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l76 lab=vss}
T {16 units} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MW4 l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l77 lab=sink}
C {lab_pin.sym} 380 2000 0 0 {name=l78 lab=gs4}
C {lab_pin.sym} 420 2030 0 0 {name=l79 lab=d4}
C {lab_pin.sym} 420 2000 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MD4 l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l81 lab=dump}
C {lab_pin.sym} 780 2000 0 0 {name=l82 lab=gd4}
C {lab_pin.sym} 820 2030 0 0 {name=l83 lab=d4}
C {lab_pin.sym} 820 2000 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2000 0 0 {name=CP4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1970 0 0 {name=l85 lab=d4}
C {lab_pin.sym} 1200 2030 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MS5 l=5u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l87 lab=d5}
C {lab_pin.sym} -20 2400 0 0 {name=l88 lab=bias}
C {lab_pin.sym} 20 2430 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l90 lab=vss}
T {32 units} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MW5 l=0.13u w=0.47u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l91 lab=sink}
C {lab_pin.sym} 380 2400 0 0 {name=l92 lab=gs5}
C {lab_pin.sym} 420 2430 0 0 {name=l93 lab=d5}
C {lab_pin.sym} 420 2400 0 0 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MD5 l=0.13u w=0.47u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l95 lab=dump}
C {lab_pin.sym} 780 2400 0 0 {name=l96 lab=gd5}
C {lab_pin.sym} 820 2430 0 0 {name=l97 lab=d5}
C {lab_pin.sym} 820 2400 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CP5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l99 lab=d5}
C {lab_pin.sym} 1200 2430 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MS6 l=5u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l101 lab=d6}
C {lab_pin.sym} -20 2800 0 0 {name=l102 lab=bias}
C {lab_pin.sym} 20 2830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 2800 0 0 {name=l104 lab=vss}
T {64 units} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MW6 l=0.13u w=0.93u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l105 lab=sink}
C {lab_pin.sym} 380 2800 0 0 {name=l106 lab=gs6}
C {lab_pin.sym} 420 2830 0 0 {name=l107 lab=d6}
C {lab_pin.sym} 420 2800 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MD6 l=0.13u w=0.93u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l109 lab=dump}
C {lab_pin.sym} 780 2800 0 0 {name=l110 lab=gd6}
C {lab_pin.sym} 820 2830 0 0 {name=l111 lab=d6}
C {lab_pin.sym} 820 2800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2800 0 0 {name=CP6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 2770 0 0 {name=l113 lab=d6}
C {lab_pin.sym} 1200 2830 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MS7 l=5u w=0.5u ng=1 m=128 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l115 lab=d7}
C {lab_pin.sym} -20 3200 0 0 {name=l116 lab=bias}
C {lab_pin.sym} 20 3230 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 20 3200 0 0 {name=l118 lab=vss}
T {128 units} 40 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3200 0 0 {name=MW7 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l119 lab=sink}
C {lab_pin.sym} 380 3200 0 0 {name=l120 lab=gs7}
C {lab_pin.sym} 420 3230 0 0 {name=l121 lab=d7}
C {lab_pin.sym} 420 3200 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MD7 l=0.13u w=1.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l123 lab=dump}
C {lab_pin.sym} 780 3200 0 0 {name=l124 lab=gd7}
C {lab_pin.sym} 820 3230 0 0 {name=l125 lab=d7}
C {lab_pin.sym} 820 3200 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3200 0 0 {name=CP7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 3170 0 0 {name=l127 lab=d7}
C {lab_pin.sym} 1200 3230 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MB l=5u w=0.5u ng=1 m=24 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l129 lab=pb}
C {lab_pin.sym} 2380 0 0 0 {name=l130 lab=bias}
C {lab_pin.sym} 2420 30 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=vss}
T {24 units, 4.2 uA for the dump amplifier} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 2780 0 0 0 {name=l134 lab=pb}
C {lab_pin.sym} 2820 -30 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l136 lab=vdd}
T {wide PMOS mirror, so the tail keeps saturation at 1.14 V} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPT l=1u w=4u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 30 0 0 {name=l137 lab=tail}
C {lab_pin.sym} 3180 0 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 3220 -30 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 3220 0 0 0 {name=l140 lab=vdd}
T {8.4 uA pair tail} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPL l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l141 lab=o2}
C {lab_pin.sym} 3580 0 0 0 {name=l142 lab=pb}
C {lab_pin.sym} 3620 -30 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l144 lab=vdd}
T {4.2 uA second-stage load} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l145 lab=o1a}
C {lab_pin.sym} 2380 400 0 0 {name=l146 lab=dump}
C {lab_pin.sym} 2420 370 0 0 {name=l147 lab=tail}
C {lab_pin.sym} 2420 400 0 0 {name=l148 lab=tail}
T {wide PMOS pair in weak inversion, inputs at the sink level (0.28 to 0.53 V); own well for headroom} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 400 0 0 {name=MPB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 430 0 0 {name=l149 lab=o1}
C {lab_pin.sym} 2780 400 0 0 {name=l150 lab=sink}
C {lab_pin.sym} 2820 370 0 0 {name=l151 lab=tail}
C {lab_pin.sym} 2820 400 0 0 {name=l152 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 400 0 0 {name=MNA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l153 lab=o1a}
C {lab_pin.sym} 3180 400 0 0 {name=l154 lab=o1a}
C {lab_pin.sym} 3220 430 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3220 400 0 0 {name=l156 lab=vss}
T {wide mirror, so o1 sits near 0.45 V and the pair keeps its drain voltage at slow} 3240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MNB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l157 lab=o1}
C {lab_pin.sym} 3580 400 0 0 {name=l158 lab=o1a}
C {lab_pin.sym} 3620 430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l161 lab=o2}
C {lab_pin.sym} 2380 800 0 0 {name=l162 lab=o1}
C {lab_pin.sym} 2420 830 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 2420 800 0 0 {name=l164 lab=vss}
T {second stage at the mirror's current density, no systematic offset} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 800 0 0 {name=CM model=cap_cmim w=14.13e-6 l=14.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l165 lab=o1}
C {lab_pin.sym} 2800 830 0 0 {name=l166 lab=o2}
T {0.3 pF Miller capacitor} 2840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 800 0 0 {name=MF l=0.3u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 3180 800 0 0 {name=l168 lab=o2}
C {lab_pin.sym} 3220 830 0 0 {name=l169 lab=dump}
C {lab_pin.sym} 3220 800 0 0 {name=l170 lab=vss}
T {follower holds the dump at the sink level from 3 to 47 uA} 3240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CS model=cap_cmim w=14.13e-6 l=14.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l171 lab=sink}
C {lab_pin.sym} 2000 30 0 0 {name=l172 lab=vss}
T {0.3 pF on sink and dump alike, large against the switches, so a code change's gate charge splits the same way at every code} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 400 0 0 {name=CD model=cap_cmim w=14.13e-6 l=14.13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l173 lab=dump}
C {lab_pin.sym} 2000 430 0 0 {name=l174 lab=vss}
