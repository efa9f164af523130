v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vss}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=bias}
C {iopin.sym} -600 -1920 0 0 {name=p3 lab=sink}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=p0}
C {ipin.sym} -600 -1840 0 0 {name=p5 lab=p1}
C {ipin.sym} -600 -1800 0 0 {name=p6 lab=p2}
C {ipin.sym} -600 -1760 0 0 {name=p7 lab=p3}
C {ipin.sym} -600 -1720 0 0 {name=p8 lab=p4}
C {ipin.sym} -600 -1680 0 0 {name=p9 lab=p5}
C {ipin.sym} -600 -1640 0 0 {name=p10 lab=s1}
C {ipin.sym} -600 -1600 0 0 {name=p11 lab=s2}
C {ipin.sym} -600 -1560 0 0 {name=p12 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MREF l=5u w=0.5u ng=1 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=bias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {40 units, 7 uA in gives a 0.175 uA unit} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS_p0 l=5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=d_p0}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=bias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {1 unit sources} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MW_p0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=sink}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=p0}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=d_p0}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
T {switch scaled with its segment, so every segment drops the same voltage} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CP_p0 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=d_p0}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS_p1 l=5u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=d_p1}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=bias}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
T {2 unit sources} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MW_p1 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=sink}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=p1}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=d_p1}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
T {switch scaled with its segment} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CP_p1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=d_p1}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MS_p2 l=5u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l25 lab=d_p2}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=bias}
C {lab_pin.sym} 2820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l28 lab=vss}
T {4 unit sources} 2840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MW_p2 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l29 lab=sink}
C {lab_pin.sym} 3180 0 0 0 {name=l30 lab=p2}
C {lab_pin.sym} 3220 30 0 0 {name=l31 lab=d_p2}
C {lab_pin.sym} 3220 0 0 0 {name=l32 lab=vss}
T {switch scaled with its segment} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CP_p2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l33 lab=d_p2}
C {lab_pin.sym} 3600 30 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MS_p3 l=5u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=d_p3}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=bias}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=vss}
T {8 unit sources} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MW_p3 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=sink}
C {lab_pin.sym} 380 400 0 0 {name=l40 lab=p3}
C {lab_pin.sym} 420 430 0 0 {name=l41 lab=d_p3}
C {lab_pin.sym} 420 400 0 0 {name=l42 lab=vss}
T {switch scaled with its segment} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CP_p3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l43 lab=d_p3}
C {lab_pin.sym} 800 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MS_p4 l=5u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=d_p4}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=bias}
C {lab_pin.sym} 1220 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
T {16 unit sources} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MW_p4 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=sink}
C {lab_pin.sym} 1580 400 0 0 {name=l50 lab=p4}
C {lab_pin.sym} 1620 430 0 0 {name=l51 lab=d_p4}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=vss}
T {switch scaled with its segment} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CP_p4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l53 lab=d_p4}
C {lab_pin.sym} 2000 430 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MS_p5 l=5u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l55 lab=d_p5}
C {lab_pin.sym} 2380 400 0 0 {name=l56 lab=bias}
C {lab_pin.sym} 2420 430 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l58 lab=vss}
T {32 unit sources} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MW_p5 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l59 lab=sink}
C {lab_pin.sym} 2780 400 0 0 {name=l60 lab=p5}
C {lab_pin.sym} 2820 430 0 0 {name=l61 lab=d_p5}
C {lab_pin.sym} 2820 400 0 0 {name=l62 lab=vss}
T {switch scaled with its segment} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 400 0 0 {name=CP_p5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=l63 lab=d_p5}
C {lab_pin.sym} 3200 430 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MS_s1 l=5u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l65 lab=d_s1}
C {lab_pin.sym} 3580 400 0 0 {name=l66 lab=bias}
C {lab_pin.sym} 3620 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l68 lab=vss}
T {64 unit sources} 3640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MW_s1 l=0.13u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l69 lab=sink}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 20 830 0 0 {name=l71 lab=d_s1}
C {lab_pin.sym} 20 800 0 0 {name=l72 lab=vss}
T {switch scaled with its segment} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=CP_s1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l73 lab=d_s1}
C {lab_pin.sym} 400 830 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MS_s2 l=5u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l75 lab=d_s2}
C {lab_pin.sym} 780 800 0 0 {name=l76 lab=bias}
C {lab_pin.sym} 820 830 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l78 lab=vss}
T {64 unit sources} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MW_s2 l=0.13u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l79 lab=sink}
C {lab_pin.sym} 1180 800 0 0 {name=l80 lab=s2}
C {lab_pin.sym} 1220 830 0 0 {name=l81 lab=d_s2}
C {lab_pin.sym} 1220 800 0 0 {name=l82 lab=vss}
T {switch scaled with its segment} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 800 0 0 {name=CP_s2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l83 lab=d_s2}
C {lab_pin.sym} 1600 830 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MS_s3 l=5u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l85 lab=d_s3}
C {lab_pin.sym} 1980 800 0 0 {name=l86 lab=bias}
C {lab_pin.sym} 2020 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l88 lab=vss}
T {64 unit sources} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MW_s3 l=0.13u w=0.5u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l89 lab=sink}
C {lab_pin.sym} 2380 800 0 0 {name=l90 lab=s3}
C {lab_pin.sym} 2420 830 0 0 {name=l91 lab=d_s3}
C {lab_pin.sym} 2420 800 0 0 {name=l92 lab=vss}
T {switch scaled with its segment} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=CP_s3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l93 lab=d_s3}
C {lab_pin.sym} 2800 830 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 800 0 0 {name=CSINK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=l95 lab=sink}
C {lab_pin.sym} 3200 830 0 0 {name=l96 lab=vss}
T {wire estimate} 3240 740 0 0 0.2 0.2 {}
