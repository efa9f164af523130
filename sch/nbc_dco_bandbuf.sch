v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=band0}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=band1}
C {ipin.sym} -600 -1840 0 0 {name=p5 lab=band2}
C {ipin.sym} -600 -1800 0 0 {name=p6 lab=band3}
C {ipin.sym} -600 -1760 0 0 {name=p7 lab=band4}
C {opin.sym} -600 -1720 0 0 {name=p8 lab=on0}
C {opin.sym} -600 -1680 0 0 {name=p9 lab=on1}
C {opin.sym} -600 -1640 0 0 {name=p10 lab=on2}
C {opin.sym} -600 -1600 0 0 {name=p11 lab=on3}
C {opin.sym} -600 -1560 0 0 {name=p12 lab=on4}
C {opin.sym} -600 -1520 0 0 {name=p13 lab=mid0}
C {opin.sym} -600 -1480 0 0 {name=p14 lab=mid1}
C {opin.sym} -600 -1440 0 0 {name=p15 lab=mid2}
C {opin.sym} -600 -1400 0 0 {name=p16 lab=mid3}
C {opin.sym} -600 -1360 0 0 {name=p17 lab=mid4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=off0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=band0}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {small input inverter} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNB0A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=off0}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=on0}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=off0}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {switch gate driver} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNB0B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=on0}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=off0}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=RU0 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=off0}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=mid0}
T {300 k, off level at half the supply} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2000 0 0 0 {name=RD0 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=mid0}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=CM0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 lab=mid0}
C {lab_pin.sym} 2400 30 0 0 {name=l22 lab=vss}
T {wire to the three banks} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPB1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l23 lab=off1}
C {lab_pin.sym} 2780 0 0 0 {name=l24 lab=band1}
C {lab_pin.sym} 2820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNB1A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l27 lab=off1}
C {lab_pin.sym} 3180 0 0 0 {name=l28 lab=band1}
C {lab_pin.sym} 3220 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPB1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l31 lab=on1}
C {lab_pin.sym} 3580 0 0 0 {name=l32 lab=off1}
C {lab_pin.sym} 3620 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 3620 0 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNB1B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l35 lab=on1}
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=off1}
C {lab_pin.sym} 20 430 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l38 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RU1 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l39 lab=off1}
C {lab_pin.sym} 400 430 0 0 {name=l40 lab=mid1}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RD1 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l41 lab=mid1}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CM1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l43 lab=mid1}
C {lab_pin.sym} 1200 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPB2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l45 lab=off2}
C {lab_pin.sym} 1580 400 0 0 {name=l46 lab=band2}
C {lab_pin.sym} 1620 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNB2A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l49 lab=off2}
C {lab_pin.sym} 1980 400 0 0 {name=l50 lab=band2}
C {lab_pin.sym} 2020 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 400 0 0 {name=MPB2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 430 0 0 {name=l53 lab=on2}
C {lab_pin.sym} 2380 400 0 0 {name=l54 lab=off2}
C {lab_pin.sym} 2420 370 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2420 400 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=MNB2B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l57 lab=on2}
C {lab_pin.sym} 2780 400 0 0 {name=l58 lab=off2}
C {lab_pin.sym} 2820 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/rhigh.sym} 3200 400 0 0 {name=RU2 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l61 lab=off2}
C {lab_pin.sym} 3200 430 0 0 {name=l62 lab=mid2}
C {sg13g2_pr/rhigh.sym} 3600 400 0 0 {name=RD2 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 370 0 0 {name=l63 lab=mid2}
C {lab_pin.sym} 3600 430 0 0 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CM2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l65 lab=mid2}
C {lab_pin.sym} 0 830 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPB3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l67 lab=off3}
C {lab_pin.sym} 380 800 0 0 {name=l68 lab=band3}
C {lab_pin.sym} 420 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 420 800 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MNB3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l71 lab=off3}
C {lab_pin.sym} 780 800 0 0 {name=l72 lab=band3}
C {lab_pin.sym} 820 830 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPB3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l75 lab=on3}
C {lab_pin.sym} 1180 800 0 0 {name=l76 lab=off3}
C {lab_pin.sym} 1220 770 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNB3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l79 lab=on3}
C {lab_pin.sym} 1580 800 0 0 {name=l80 lab=off3}
C {lab_pin.sym} 1620 830 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1620 800 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rhigh.sym} 2000 800 0 0 {name=RU3 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 770 0 0 {name=l83 lab=off3}
C {lab_pin.sym} 2000 830 0 0 {name=l84 lab=mid3}
C {sg13g2_pr/rhigh.sym} 2400 800 0 0 {name=RD3 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l85 lab=mid3}
C {lab_pin.sym} 2400 830 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=CM3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l87 lab=mid3}
C {lab_pin.sym} 2800 830 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=MPB4A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 830 0 0 {name=l89 lab=off4}
C {lab_pin.sym} 3180 800 0 0 {name=l90 lab=band4}
C {lab_pin.sym} 3220 770 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 3220 800 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=MNB4A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l93 lab=off4}
C {lab_pin.sym} 3580 800 0 0 {name=l94 lab=band4}
C {lab_pin.sym} 3620 830 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3620 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPB4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=on4}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=off4}
C {lab_pin.sym} 20 1170 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MNB4B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l101 lab=on4}
C {lab_pin.sym} 380 1200 0 0 {name=l102 lab=off4}
C {lab_pin.sym} 420 1230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 1200 0 0 {name=RU4 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l105 lab=off4}
C {lab_pin.sym} 800 1230 0 0 {name=l106 lab=mid4}
C {sg13g2_pr/rhigh.sym} 1200 1200 0 0 {name=RD4 w=5e-07 l=0.0001014 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l107 lab=mid4}
C {lab_pin.sym} 1200 1230 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CM4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l109 lab=mid4}
C {lab_pin.sym} 1600 1230 0 0 {name=l110 lab=vss}
