v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -2000 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -1960 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 -1920 0 0 {name=p3 lab=vss}
C {opin.sym} -600 -1880 0 0 {name=p4 lab=ib_cml}
C {opin.sym} -600 -1840 0 0 {name=p5 lab=ib_conv}
C {opin.sym} -600 -1800 0 0 {name=p6 lab=ib_tail}
C {opin.sym} -600 -1760 0 0 {name=p7 lab=ib_latch}
C {opin.sym} -600 -1720 0 0 {name=p8 lab=ib_fine}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgA}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=qA1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vcc}
T {core mirror, 10 um} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPA2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vcc}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pgA}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=pgA}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vcc}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RDA w=5e-07 l=3.865e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=pgA}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=qA2}
T {20000 ohm keeps the 8x device under 1.6 V Vce} 840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=qA1}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=qA1}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {unit} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=qA2}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=qA1}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=eA}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
T {8 x unit, ln 8 VT across the resistor} 1640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RA w=1e-06 l=8.071e-06 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=eA}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=vss}
T {rppd, 25 uA constant-gm core} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MSA1 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l21 lab=vcc}
C {lab_pin.sym} 2380 0 0 0 {name=l22 lab=pgA}
C {lab_pin.sym} 2420 30 0 0 {name=l23 lab=yA}
C {lab_pin.sym} 2420 0 0 0 {name=l24 lab=vcc}
T {start-up sense} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 0 0 0 {name=MSA2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l25 lab=yA}
C {lab_pin.sym} 2780 0 0 0 {name=l26 lab=yA}
C {lab_pin.sym} 2820 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2820 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 0 0 0 {name=MSA3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l29 lab=zA}
C {lab_pin.sym} 3180 0 0 0 {name=l30 lab=yA}
C {lab_pin.sym} 3220 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3220 0 0 0 {name=l32 lab=vss}
T {4x the sense current} 3240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MSA4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 3580 0 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 3620 30 0 0 {name=l35 lab=zA}
C {lab_pin.sym} 3620 0 0 0 {name=l36 lab=vcc}
T {weak pull-up, a few uA} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MSA5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=pgA}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=zA}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=qA1}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=vss}
T {kick, off once the core runs} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CPA1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l41 lab=pgA}
C {lab_pin.sym} 400 430 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=CPA2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l43 lab=qA1}
C {lab_pin.sym} 800 430 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CPA3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l45 lab=zA}
C {lab_pin.sym} 1200 430 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MPB1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l47 lab=vcc}
C {lab_pin.sym} 1580 400 0 0 {name=l48 lab=pgB}
C {lab_pin.sym} 1620 430 0 0 {name=l49 lab=qB1}
C {lab_pin.sym} 1620 400 0 0 {name=l50 lab=vcc}
T {core mirror, 20 um} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 400 0 0 {name=MPB2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 1980 400 0 0 {name=l52 lab=pgB}
C {lab_pin.sym} 2020 430 0 0 {name=l53 lab=pgB}
C {lab_pin.sym} 2020 400 0 0 {name=l54 lab=vcc}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=RDB w=5e-07 l=1.919e-05 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l55 lab=pgB}
C {lab_pin.sym} 2400 430 0 0 {name=l56 lab=qB2}
T {10000 ohm keeps the 8x device under 1.6 V Vce} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 400 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 370 0 0 {name=l57 lab=qB1}
C {lab_pin.sym} 2780 400 0 0 {name=l58 lab=qB1}
C {lab_pin.sym} 2820 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2820 400 0 0 {name=l60 lab=vss}
T {unit} 2840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3200 400 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3220 370 0 0 {name=l61 lab=qB2}
C {lab_pin.sym} 3180 400 0 0 {name=l62 lab=qB1}
C {lab_pin.sym} 3220 430 0 0 {name=l63 lab=eB}
C {lab_pin.sym} 3220 400 0 0 {name=l64 lab=vss}
T {8 x unit, ln 8 VT across the resistor} 3240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 3600 400 0 0 {name=RB w=1e-06 l=0.0001488 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 370 0 0 {name=l65 lab=eB}
C {lab_pin.sym} 3600 430 0 0 {name=l66 lab=vss}
T {rsil replica of 4.16 ring loads, 52 uA} 3640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MSB1 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=pgB}
C {lab_pin.sym} 20 830 0 0 {name=l69 lab=yB}
C {lab_pin.sym} 20 800 0 0 {name=l70 lab=vcc}
T {start-up sense} 40 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MSB2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l71 lab=yB}
C {lab_pin.sym} 380 800 0 0 {name=l72 lab=yB}
C {lab_pin.sym} 420 830 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 800 0 0 {name=MSB3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l75 lab=zB}
C {lab_pin.sym} 780 800 0 0 {name=l76 lab=yB}
C {lab_pin.sym} 820 830 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 820 800 0 0 {name=l78 lab=vss}
T {4x the sense current} 840 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MSB4 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l79 lab=vcc}
C {lab_pin.sym} 1180 800 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 1220 830 0 0 {name=l81 lab=zB}
C {lab_pin.sym} 1220 800 0 0 {name=l82 lab=vcc}
T {weak pull-up, a few uA} 1240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MSB5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l83 lab=pgB}
C {lab_pin.sym} 1580 800 0 0 {name=l84 lab=zB}
C {lab_pin.sym} 1620 830 0 0 {name=l85 lab=qB1}
C {lab_pin.sym} 1620 800 0 0 {name=l86 lab=vss}
T {kick, off once the core runs} 1640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=CPB1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l87 lab=pgB}
C {lab_pin.sym} 2000 830 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 800 0 0 {name=CPB2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 770 0 0 {name=l89 lab=qB1}
C {lab_pin.sym} 2400 830 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 800 0 0 {name=CPB3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2800 770 0 0 {name=l91 lab=zB}
C {lab_pin.sym} 2800 830 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 800 0 0 {name=MOT l=1u w=10u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 770 0 0 {name=l93 lab=vcc}
C {lab_pin.sym} 3180 800 0 0 {name=l94 lab=pgAf}
C {lab_pin.sym} 3220 830 0 0 {name=l95 lab=ib_tail}
C {lab_pin.sym} 3220 800 0 0 {name=l96 lab=vcc}
T {5 units, 125 uA, on the filtered line like the latch reference} 3240 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 800 0 0 {name=MOC l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l97 lab=vcc}
C {lab_pin.sym} 3580 800 0 0 {name=l98 lab=pgA}
C {lab_pin.sym} 3620 830 0 0 {name=l99 lab=ib_cml}
C {lab_pin.sym} 3620 800 0 0 {name=l100 lab=vcc}
T {4 units, 100 uA} 3640 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MOV l=1u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=vcc}
C {lab_pin.sym} -20 1200 0 0 {name=l102 lab=pgA}
C {lab_pin.sym} 20 1230 0 0 {name=l103 lab=ib_conv}
C {lab_pin.sym} 20 1200 0 0 {name=l104 lab=vcc}
T {4 units, 100 uA} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MOF l=1u w=1.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 380 1200 0 0 {name=l106 lab=pgBf}
C {lab_pin.sym} 420 1230 0 0 {name=l107 lab=ib_fine}
C {lab_pin.sym} 420 1200 0 0 {name=l108 lab=vcc}
T {4.6 uA of ib_fine from the rsil core} 440 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MOL l=1u w=4.77u ng=1 m=15 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l109 lab=vcc}
C {lab_pin.sym} 780 1200 0 0 {name=l110 lab=pgBf}
C {lab_pin.sym} 820 1230 0 0 {name=l111 lab=ib_latch}
C {lab_pin.sym} 820 1200 0 0 {name=l112 lab=vcc}
T {3.58 x I_B over rsil, 186 uA} 840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MOS l=1u w=5.19u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 lab=vcc}
C {lab_pin.sym} 1180 1200 0 0 {name=l114 lab=pgA}
C {lab_pin.sym} 1220 1230 0 0 {name=l115 lab=nsub}
C {lab_pin.sym} 1220 1200 0 0 {name=l116 lab=vcc}
T {4.15 x I_A over rppd, 104 uA, sets the drift with MOL} 1240 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MNS1 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l117 lab=nsub}
C {lab_pin.sym} 1580 1200 0 0 {name=l118 lab=nsub}
C {lab_pin.sym} 1620 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MNS2 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l121 lab=ib_latch}
C {lab_pin.sym} 1980 1200 0 0 {name=l122 lab=nsubf}
C {lab_pin.sym} 2020 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l124 lab=vss}
T {takes 4.15 x I_A from the latch reference} 2040 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=CO1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 0 {name=l125 lab=nsub}
C {lab_pin.sym} 2400 1230 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1200 0 0 {name=MOFA l=1u w=0.98u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l127 lab=vcc}
C {lab_pin.sym} 2780 1200 0 0 {name=l128 lab=pgAf}
C {lab_pin.sym} 2820 1230 0 0 {name=l129 lab=ib_fine}
C {lab_pin.sym} 2820 1200 0 0 {name=l130 lab=vcc}
T {2.4 uA of ib_fine from the rppd core; the third of PTAT keeps the fine gain flat over temperature} 2840 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 1600 0 0 {name=RFA w=5e-07 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1570 0 0 {name=l131 lab=pgA}
C {lab_pin.sym} 400 1630 0 0 {name=l132 lab=pgAf}
C {sg13g2_pr/cap_cmim.sym} 800 1600 0 0 {name=CFA model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l133 lab=pgAf}
C {lab_pin.sym} 800 1630 0 0 {name=l134 lab=vcc}
T {Gate filters of the tail, latch and fine outputs. 272 k with 5.4 pF puts the pole near 100 kHz,
which cuts the core noise over the jitter band. The caps return to vcc, the PMOS source.
ib_cml and ib_conv stay on the core line.} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 1600 0 0 {name=RFB w=5e-07 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1570 0 0 {name=l135 lab=pgB}
C {lab_pin.sym} 1200 1630 0 0 {name=l136 lab=pgBf}
C {sg13g2_pr/cap_cmim.sym} 1600 1600 0 0 {name=CFB model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1570 0 0 {name=l137 lab=pgBf}
C {lab_pin.sym} 1600 1630 0 0 {name=l138 lab=vcc}
C {sg13g2_pr/rhigh.sym} 2000 1600 0 0 {name=RFN w=5e-07 l=100e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1570 0 0 {name=l139 lab=nsub}
C {lab_pin.sym} 2000 1630 0 0 {name=l140 lab=nsubf}
C {sg13g2_pr/cap_cmim.sym} 2400 1600 0 0 {name=CFN model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1570 0 0 {name=l141 lab=nsubf}
C {lab_pin.sym} 2400 1630 0 0 {name=l142 lab=vss}
T {same filter on the NMOS mirror gate; MOS and MNS1 stay unfiltered so that the latch reference sees one pole} 2040 1540 0 0 0.2 0.2 {}
T {Fast charge at power-up. The switches short the three filter resistors from the supply ramp until
tmr, charged once both cores run, crosses MI1P's threshold. fc then falls and fcb rises, each through
a weak device into its own cap, so the release is slow and barely moves the lines.} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=MTA l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l143 lab=vcc}
C {lab_pin.sym} -20 2000 0 0 {name=l144 lab=pgA}
C {lab_pin.sym} 20 2030 0 0 {name=l145 lab=tmid}
C {lab_pin.sym} 20 2000 0 0 {name=l146 lab=vcc}
T {timer current, both cores in series} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2000 0 0 {name=MTB l=5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l147 lab=tmid}
C {lab_pin.sym} 380 2000 0 0 {name=l148 lab=pgB}
C {lab_pin.sym} 420 2030 0 0 {name=l149 lab=tmr}
C {lab_pin.sym} 420 2000 0 0 {name=l150 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 800 2000 0 0 {name=CT model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1970 0 0 {name=l151 lab=tmr}
C {lab_pin.sym} 800 2030 0 0 {name=l152 lab=vss}
T {0.12 pF, 0.09 to 0.15 uA ramp tmr at about 1 V/us} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MI1P l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l153 lab=vcc}
C {lab_pin.sym} 1180 2000 0 0 {name=l154 lab=tmr}
C {lab_pin.sym} 1220 2030 0 0 {name=l155 lab=fc}
C {lab_pin.sym} 1220 2000 0 0 {name=l156 lab=vcc}
T {holds fc at vcc while tmr is low} 1240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2000 0 0 {name=MI1N l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l157 lab=fc}
C {lab_pin.sym} 1580 2000 0 0 {name=l158 lab=tmr}
C {lab_pin.sym} 1620 2030 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l160 lab=vss}
T {weak pull-down, fc falls in about 0.3 us} 1640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=CG model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1970 0 0 {name=l161 lab=fc}
C {lab_pin.sym} 2000 2030 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2000 0 0 {name=MI2P l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1970 0 0 {name=l163 lab=vcc}
C {lab_pin.sym} 2380 2000 0 0 {name=l164 lab=fc}
C {lab_pin.sym} 2420 2030 0 0 {name=l165 lab=fcb}
C {lab_pin.sym} 2420 2000 0 0 {name=l166 lab=vcc}
T {weak pull-up, fcb rises after fc falls} 2440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2000 0 0 {name=MI2N l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 0 {name=l167 lab=fcb}
C {lab_pin.sym} 2780 2000 0 0 {name=l168 lab=fc}
C {lab_pin.sym} 2820 2030 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 2820 2000 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 2000 0 0 {name=CGB model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1970 0 0 {name=l171 lab=fcb}
C {lab_pin.sym} 3200 2030 0 0 {name=l172 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 2000 0 0 {name=CPT1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3600 1970 0 0 {name=l173 lab=tmid}
C {lab_pin.sym} 3600 2030 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MFA1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l175 lab=pgA}
C {lab_pin.sym} -20 2400 0 0 {name=l176 lab=fc}
C {lab_pin.sym} 20 2430 0 0 {name=l177 lab=pgAf}
C {lab_pin.sym} 20 2400 0 0 {name=l178 lab=vss}
T {a pair across each filter resistor; at 2 um the release moves ib_latch by 0.3 % at most} 40 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MFA2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l179 lab=pgAf}
C {lab_pin.sym} 380 2400 0 0 {name=l180 lab=fcb}
C {lab_pin.sym} 420 2430 0 0 {name=l181 lab=pgA}
C {lab_pin.sym} 420 2400 0 0 {name=l182 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MFB1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l183 lab=pgB}
C {lab_pin.sym} 780 2400 0 0 {name=l184 lab=fc}
C {lab_pin.sym} 820 2430 0 0 {name=l185 lab=pgBf}
C {lab_pin.sym} 820 2400 0 0 {name=l186 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MFB2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l187 lab=pgBf}
C {lab_pin.sym} 1180 2400 0 0 {name=l188 lab=fcb}
C {lab_pin.sym} 1220 2430 0 0 {name=l189 lab=pgB}
C {lab_pin.sym} 1220 2400 0 0 {name=l190 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MFN1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l191 lab=nsub}
C {lab_pin.sym} 1580 2400 0 0 {name=l192 lab=fc}
C {lab_pin.sym} 1620 2430 0 0 {name=l193 lab=nsubf}
C {lab_pin.sym} 1620 2400 0 0 {name=l194 lab=vss}
T {the NMOS alone barely conducts at nsub when slow and hot} 1640 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MFN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l195 lab=nsubf}
C {lab_pin.sym} 1980 2400 0 0 {name=l196 lab=fcb}
C {lab_pin.sym} 2020 2430 0 0 {name=l197 lab=nsub}
C {lab_pin.sym} 2020 2400 0 0 {name=l198 lab=vcc}
