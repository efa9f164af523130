v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1920 0 0 {name=p3 lab=fine6}
C {ipin.sym} -600 -1880 0 0 {name=p4 lab=fine7}
C {opin.sym} -600 -1840 0 0 {name=p5 lab=s1}
C {opin.sym} -600 -1800 0 0 {name=p6 lab=s2}
C {opin.sym} -600 -1760 0 0 {name=p7 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPF6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fn6}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fine6}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverters of the two top bits} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNF6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=fn6}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=fine6}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=fn7}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=fine7}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNF7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=fn7}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=fine7}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=s2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=fn7}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vdd}
T {s2 = fine7} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=fn7}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=fn6}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdd}
T {s1 = fine6 or fine7} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=fn7}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=MNS1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 3180 0 0 0 {name=l34 lab=fn6}
C {lab_pin.sym} 3220 30 0 0 {name=l35 lab=xs1}
C {lab_pin.sym} 3220 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MNS1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l37 lab=xs1}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=fn7}
C {lab_pin.sym} 3620 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPS3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l41 lab=xs3}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=fn6}
C {lab_pin.sym} 20 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {s3 = fine6 and fine7} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPS3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l45 lab=s3}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=fn7}
C {lab_pin.sym} 420 370 0 0 {name=l47 lab=xs3}
C {lab_pin.sym} 420 400 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNS3A l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l49 lab=s3}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=fn6}
C {lab_pin.sym} 820 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNS3B l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l53 lab=s3}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=fn7}
C {lab_pin.sym} 1220 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l56 lab=vss}
