v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=in}
C {opin.sym} -600 -1880 0 0 {name=p4 lab=gs}
C {opin.sym} -600 -1840 0 0 {name=p5 lab=gd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=in}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=a1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pass gate stands for one inverter, so both paths have the same delay} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=in}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=a2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=a1}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
T {weak pull-up: the sink switch opens about 0.2 ns after the dump switch closes} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=a2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=gs}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=a2}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {sink switch gate} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=gs}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=b1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=in}
C {lab_pin.sym} 20 370 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {three inverters to the dump switch} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=b1}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=in}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=b1}
C {lab_pin.sym} 820 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=vdd}
T {weak pull-up: the dump switch opens after the sink switch closes} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=b1}
C {lab_pin.sym} 1220 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l41 lab=gd}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 1620 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=vdd}
T {dump switch gate} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=gd}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=vss}
