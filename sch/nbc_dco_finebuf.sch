v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=fine0}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=fine1}
C {ipin.sym} -600 -1840 0 0 {name=p5 lab=fine2}
C {ipin.sym} -600 -1800 0 0 {name=p6 lab=fine3}
C {ipin.sym} -600 -1760 0 0 {name=p7 lab=fine4}
C {ipin.sym} -600 -1720 0 0 {name=p8 lab=fine5}
C {ipin.sym} -600 -1680 0 0 {name=p9 lab=fine6}
C {ipin.sym} -600 -1640 0 0 {name=p10 lab=fine7}
C {opin.sym} -600 -1600 0 0 {name=p11 lab=p0}
C {opin.sym} -600 -1560 0 0 {name=p12 lab=p1}
C {opin.sym} -600 -1520 0 0 {name=p13 lab=p2}
C {opin.sym} -600 -1480 0 0 {name=p14 lab=p3}
C {opin.sym} -600 -1440 0 0 {name=p15 lab=p4}
C {opin.sym} -600 -1400 0 0 {name=p16 lab=p5}
C {opin.sym} -600 -1360 0 0 {name=p17 lab=s1}
C {opin.sym} -600 -1320 0 0 {name=p18 lab=s2}
C {opin.sym} -600 -1280 0 0 {name=p19 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPF0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fine0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fn0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small input inverter} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNF0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=fn0}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=fine0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPF1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=fine1}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=fn1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNF1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=fn1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=fine1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPF2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=fine2}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=fn2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNF2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=fn2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=fine2}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPF3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=fine3}
C {lab_pin.sym} 2420 30 0 0 {name=l27 lab=fn3}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNF3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=fn3}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=fine3}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPF4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=fine4}
C {lab_pin.sym} 3220 30 0 0 {name=l35 lab=fn4}
C {lab_pin.sym} 3220 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MNF4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l37 lab=fn4}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=fine4}
C {lab_pin.sym} 3620 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPF5A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=fine5}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=fn5}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNF5A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l45 lab=fn5}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=fine5}
C {lab_pin.sym} 420 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPF6A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=fine6}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=fn6}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNF6A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l53 lab=fn6}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=fine6}
C {lab_pin.sym} 1220 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPF7A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l58 lab=fine7}
C {lab_pin.sym} 1620 430 0 0 {name=l59 lab=fn7}
C {lab_pin.sym} 1620 400 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNF7A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l61 lab=fn7}
C {lab_pin.sym} 1980 400 0 0 {name=l62 lab=fine7}
C {lab_pin.sym} 2020 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPF0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 2380 400 0 0 {name=l66 lab=fn0}
C {lab_pin.sym} 2420 430 0 0 {name=l67 lab=p0}
C {lab_pin.sym} 2420 400 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNF0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l69 lab=p0}
C {lab_pin.sym} 2780 400 0 0 {name=l70 lab=fn0}
C {lab_pin.sym} 2820 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 400 0 0 {name=MPF1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 3180 400 0 0 {name=l74 lab=fn1}
C {lab_pin.sym} 3220 430 0 0 {name=l75 lab=p1}
C {lab_pin.sym} 3220 400 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 400 0 0 {name=MNF1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l77 lab=p1}
C {lab_pin.sym} 3580 400 0 0 {name=l78 lab=fn1}
C {lab_pin.sym} 3620 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 3620 400 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPF2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=fn2}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=p2}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNF2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l85 lab=p2}
C {lab_pin.sym} 380 800 0 0 {name=l86 lab=fn2}
C {lab_pin.sym} 420 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPF3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l90 lab=fn3}
C {lab_pin.sym} 820 830 0 0 {name=l91 lab=p3}
C {lab_pin.sym} 820 800 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNF3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l93 lab=p3}
C {lab_pin.sym} 1180 800 0 0 {name=l94 lab=fn3}
C {lab_pin.sym} 1220 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPF4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l98 lab=fn4}
C {lab_pin.sym} 1620 830 0 0 {name=l99 lab=p4}
C {lab_pin.sym} 1620 800 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNF4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l101 lab=p4}
C {lab_pin.sym} 1980 800 0 0 {name=l102 lab=fn4}
C {lab_pin.sym} 2020 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MPF5B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2380 800 0 0 {name=l106 lab=fn5}
C {lab_pin.sym} 2420 830 0 0 {name=l107 lab=p5}
C {lab_pin.sym} 2420 800 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MNF5B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l109 lab=p5}
C {lab_pin.sym} 2780 800 0 0 {name=l110 lab=fn5}
C {lab_pin.sym} 2820 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2820 800 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MPS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3180 800 0 0 {name=l114 lab=fn7}
C {lab_pin.sym} 3220 830 0 0 {name=l115 lab=s2}
C {lab_pin.sym} 3220 800 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l117 lab=s2}
C {lab_pin.sym} 3580 800 0 0 {name=l118 lab=fn7}
C {lab_pin.sym} 3620 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3620 800 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=fn6}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=s1}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=fn7}
C {lab_pin.sym} 420 1230 0 0 {name=l127 lab=s1}
C {lab_pin.sym} 420 1200 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l129 lab=s1}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=fn6}
C {lab_pin.sym} 820 1230 0 0 {name=l131 lab=xs1}
C {lab_pin.sym} 820 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l133 lab=xs1}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=fn7}
C {lab_pin.sym} 1220 1230 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPS3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=fn6}
C {lab_pin.sym} 1620 1230 0 0 {name=l139 lab=xs3}
C {lab_pin.sym} 1620 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MPS3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l141 lab=xs3}
C {lab_pin.sym} 1980 1200 0 0 {name=l142 lab=fn7}
C {lab_pin.sym} 2020 1230 0 0 {name=l143 lab=s3}
C {lab_pin.sym} 2020 1200 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MNS3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l145 lab=s3}
C {lab_pin.sym} 2380 1200 0 0 {name=l146 lab=fn6}
C {lab_pin.sym} 2420 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 2420 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MNS3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l149 lab=s3}
C {lab_pin.sym} 2780 1200 0 0 {name=l150 lab=fn7}
C {lab_pin.sym} 2820 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l152 lab=vss}
