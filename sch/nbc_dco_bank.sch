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
C {ipin.sym} -600 -1680 0 0 {name=p9 lab=mid0}
C {ipin.sym} -600 -1640 0 0 {name=p10 lab=mid1}
C {ipin.sym} -600 -1600 0 0 {name=p11 lab=mid2}
C {ipin.sym} -600 -1560 0 0 {name=p12 lab=mid3}
C {ipin.sym} -600 -1520 0 0 {name=p13 lab=mid4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C0p model=cap_cmim w=2.6204e-06 l=2.6204e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=x0p}
T {10.3 fF, above the unit because the fixed off-side parasitic takes a larger share of it} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M0p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=x0p}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=on0}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {1 x 1.5 um, Q above 10 at 3 GHz; narrower adds on-state loss} 440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=R0p w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l7 lab=x0p}
C {lab_pin.sym} 800 30 0 0 {name=l8 lab=mid0}
T {150 k to the off level; shorter loads the node, longer adds parasitic} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CP0p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l9 lab=x0p}
C {lab_pin.sym} 1200 30 0 0 {name=l10 lab=vss}
T {wire estimate} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C0n model=cap_cmim w=2.6204e-06 l=2.6204e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 1600 30 0 0 {name=l12 lab=x0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M0n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=x0n}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=on0}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=R0n w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l17 lab=x0n}
C {lab_pin.sym} 2400 30 0 0 {name=l18 lab=mid0}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=CP0n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l19 lab=x0n}
C {lab_pin.sym} 2800 30 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=C1p model=cap_cmim w=3.4995e-06 l=3.4995e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 3200 30 0 0 {name=l22 lab=x1p}
T {18.4 fF} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=M1p l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l23 lab=x1p}
C {lab_pin.sym} 3580 0 0 0 {name=l24 lab=on1}
C {lab_pin.sym} 3620 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l26 lab=vss}
T {2 x 1.5 um, Q above 10 at 3 GHz; narrower adds on-state loss} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R1p w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l27 lab=x1p}
C {lab_pin.sym} 0 430 0 0 {name=l28 lab=mid1}
T {150 k to the off level; shorter loads the node, longer adds parasitic} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CP1p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l29 lab=x1p}
C {lab_pin.sym} 400 430 0 0 {name=l30 lab=vss}
T {wire estimate} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=C1n model=cap_cmim w=3.4995e-06 l=3.4995e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 800 430 0 0 {name=l32 lab=x1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M1n l=0.13u w=1.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l33 lab=x1n}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=on1}
C {lab_pin.sym} 1220 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 400 0 0 {name=R1n w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l37 lab=x1n}
C {lab_pin.sym} 1600 430 0 0 {name=l38 lab=mid1}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CP1n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l39 lab=x1n}
C {lab_pin.sym} 2000 430 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2400 400 0 0 {name=C2p model=cap_cmim w=4.8097e-06 l=4.8097e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 370 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 2400 430 0 0 {name=l42 lab=x2p}
T {34.7 fF} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 400 0 0 {name=M2p l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 0 {name=l43 lab=x2p}
C {lab_pin.sym} 2780 400 0 0 {name=l44 lab=on2}
C {lab_pin.sym} 2820 430 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l46 lab=vss}
T {4 x 1.5 um, Q above 10 at 3 GHz; narrower adds on-state loss} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 400 0 0 {name=R2p w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 370 0 0 {name=l47 lab=x2p}
C {lab_pin.sym} 3200 430 0 0 {name=l48 lab=mid2}
T {150 k to the off level; shorter loads the node, longer adds parasitic} 3240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 400 0 0 {name=CP2p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 370 0 0 {name=l49 lab=x2p}
C {lab_pin.sym} 3600 430 0 0 {name=l50 lab=vss}
T {wire estimate} 3640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C2n model=cap_cmim w=4.8097e-06 l=4.8097e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l51 lab=outn}
C {lab_pin.sym} 0 830 0 0 {name=l52 lab=x2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M2n l=0.13u w=1.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=x2n}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=on2}
C {lab_pin.sym} 420 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 800 0 0 {name=R2n w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 770 0 0 {name=l57 lab=x2n}
C {lab_pin.sym} 800 830 0 0 {name=l58 lab=mid2}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=CP2n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 770 0 0 {name=l59 lab=x2n}
C {lab_pin.sym} 1200 830 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 800 0 0 {name=C3p model=cap_cmim w=6.6958e-06 l=6.6958e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 770 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 1600 830 0 0 {name=l62 lab=x3p}
T {67.3 fF} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M3p l=0.13u w=1.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l63 lab=x3p}
C {lab_pin.sym} 1980 800 0 0 {name=l64 lab=on3}
C {lab_pin.sym} 2020 830 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l66 lab=vss}
T {8 x 1.5 um, Q above 10 at 3 GHz; narrower adds on-state loss} 2040 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 800 0 0 {name=R3p w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 770 0 0 {name=l67 lab=x3p}
C {lab_pin.sym} 2400 830 0 0 {name=l68 lab=mid3}
T {150 k to the off level; shorter loads the node, longer adds parasitic} 2440 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=CP3p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l69 lab=x3p}
C {lab_pin.sym} 2800 830 0 0 {name=l70 lab=vss}
T {wire estimate} 2840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 800 0 0 {name=C3n model=cap_cmim w=6.6958e-06 l=6.6958e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 770 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 3200 830 0 0 {name=l72 lab=x3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 800 0 0 {name=M3n l=0.13u w=1.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l73 lab=x3n}
C {lab_pin.sym} 3580 800 0 0 {name=l74 lab=on3}
C {lab_pin.sym} 3620 830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 3620 800 0 0 {name=l76 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R3n w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l77 lab=x3n}
C {lab_pin.sym} 0 1230 0 0 {name=l78 lab=mid3}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CP3n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l79 lab=x3n}
C {lab_pin.sym} 400 1230 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=C4p model=cap_cmim w=9.3968e-06 l=9.3968e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 800 1230 0 0 {name=l82 lab=x4p}
T {132.5 fF, sized with the others for an even step of 7.0 fF at tt} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M4p l=0.13u w=1.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l83 lab=x4p}
C {lab_pin.sym} 1180 1200 0 0 {name=l84 lab=on4}
C {lab_pin.sym} 1220 1230 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l86 lab=vss}
T {16 x 1.5 um, Q above 10 at 3 GHz; narrower adds on-state loss} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 1200 0 0 {name=R4p w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l87 lab=x4p}
C {lab_pin.sym} 1600 1230 0 0 {name=l88 lab=mid4}
T {150 k to the off level; shorter loads the node, longer adds parasitic} 1640 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=CP4p model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l89 lab=x4p}
C {lab_pin.sym} 2000 1230 0 0 {name=l90 lab=vss}
T {wire estimate} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1200 0 0 {name=C4n model=cap_cmim w=9.3968e-06 l=9.3968e-06 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 2400 1230 0 0 {name=l92 lab=x4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=M4n l=0.13u w=1.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l93 lab=x4n}
C {lab_pin.sym} 2780 1200 0 0 {name=l94 lab=on4}
C {lab_pin.sym} 2820 1230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rhigh.sym} 3200 1200 0 0 {name=R4n w=5e-07 l=5.1e-05 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 1170 0 0 {name=l97 lab=x4n}
C {lab_pin.sym} 3200 1230 0 0 {name=l98 lab=mid4}
C {sg13g2_pr/cap_cpara.sym} 3600 1200 0 0 {name=CP4n model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 0 {name=l99 lab=x4n}
C {lab_pin.sym} 3600 1230 0 0 {name=l100 lab=vss}
