v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=d}
C {opin.sym} -400 -140 0 0 {name=p5 lab=q}
T {TSPC retiming flop, its rising q is the timing edge} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=s1}
C {lab_pin.sym} -20 0 2 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1 data pmos, 2x the nmos for an even latch} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 580 0 2 0 {name=l6 lab=clk}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
T {stage 1 clock pmos, same width as the data pmos} 650 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1180 0 2 0 {name=l10 lab=d}
C {lab_pin.sym} 1220 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l12 lab=vss}
T {stage 1 pull-down, minimum for a light d load} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l13 lab=y}
C {lab_pin.sym} -20 220 2 0 {name=l14 lab=clk}
C {lab_pin.sym} 20 190 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l16 lab=vdd}
T {precharge only has to refill y in half a cycle} 50 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l17 lab=y}
C {lab_pin.sym} 580 220 2 0 {name=l18 lab=x}
C {lab_pin.sym} 620 250 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 620 220 0 0 {name=l20 lab=vss}
T {y must fall well before qb can dip, so stage 2 is the widest stack} 650 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 1180 220 2 0 {name=l22 lab=clk}
C {lab_pin.sym} 1220 250 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=l24 lab=vss}
T {same as M5} 1250 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l25 lab=qb}
C {lab_pin.sym} -20 440 2 0 {name=l26 lab=y}
C {lab_pin.sym} 20 410 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l28 lab=vdd}
T {qb rise, sized with the output stage gate load} 50 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 580 440 2 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 470 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 620 440 0 0 {name=l32 lab=vss}
T {the timing edge: qb falls straight from clk} 650 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 1180 440 2 0 {name=l34 lab=y}
C {lab_pin.sym} 1220 470 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 440 0 0 {name=l36 lab=vss}
T {same as M8} 1250 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M10 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l37 lab=q}
C {lab_pin.sym} -20 660 2 0 {name=l38 lab=qb}
C {lab_pin.sym} 20 630 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l40 lab=vdd}
T {rising out edge into about 10 fF of PFD clock pin and wire} 50 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=M11 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l41 lab=q}
C {lab_pin.sym} 580 660 2 0 {name=l42 lab=qb}
C {lab_pin.sym} 620 690 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 620 660 0 0 {name=l44 lab=vss}
T {half the pmos width for equal edges} 650 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 660 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 630 0 0 {name=l45 lab=x}
C {lab_pin.sym} 1200 690 0 0 {name=l46 lab=vss}
T {short local wire} 1230 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 880 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 850 0 0 {name=l47 lab=y}
C {lab_pin.sym} 0 910 0 0 {name=l48 lab=vss}
T {short local wire} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 880 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 600 850 0 0 {name=l49 lab=qb}
C {lab_pin.sym} 600 910 0 0 {name=l50 lab=vss}
T {short local wire} 630 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 880 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 850 0 0 {name=l51 lab=q}
C {lab_pin.sym} 1200 910 0 0 {name=l52 lab=vss}
T {local output wire, the route to the PFD is on the bench} 1230 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=lm12t lab=s1}
C {lab_pin.sym} 1780 0 2 0 {name=lm12g lab=d}
C {lab_pin.sym} 1820 30 0 0 {name=lm12d lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=lm12b lab=vss}
T {drives s1 low while d is high, so s1 never floats at vdd and d cannot lift it above} 1850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=lm13t lab=vdd}
C {lab_pin.sym} 1780 220 2 0 {name=lm13g lab=clk}
C {lab_pin.sym} 1820 250 0 0 {name=lm13d lab=s2}
C {lab_pin.sym} 1820 220 0 0 {name=lm13b lab=vdd}
T {precharges s2 with y, so clk falling cannot pull a floating s2 below vss. Wide enough to hold s2 at vdd against the rising clock through the gate of M6} 1850 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=lm14t lab=vdd}
C {lab_pin.sym} 1780 440 2 0 {name=lm14g lab=q}
C {lab_pin.sym} 1820 470 0 0 {name=lm14d lab=qb}
C {lab_pin.sym} 1820 440 0 0 {name=lm14b lab=vdd}
T {keeper, holds a high qb while clk is low} 1850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 0 {name=lm15t lab=qb}
C {lab_pin.sym} 1780 660 2 0 {name=lm15g lab=q}
C {lab_pin.sym} 1820 690 0 0 {name=lm15d lab=vss}
C {lab_pin.sym} 1820 660 0 0 {name=lm15b lab=vss}
T {keeper, holds a low qb, half of M14} 1850 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=M16 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=lm16t lab=x}
C {lab_pin.sym} 1780 880 2 0 {name=lm16g lab=s1}
C {lab_pin.sym} 1820 910 0 0 {name=lm16d lab=x}
C {lab_pin.sym} 1820 880 0 0 {name=lm16b lab=vss}
T {dummy, half of M3: s1 rises as d falls and takes back the charge that M3 leaves on a held-low x} 1850 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=lm17t lab=y}
C {lab_pin.sym} 1780 1100 2 0 {name=lm17g lab=d}
C {lab_pin.sym} 1820 1130 0 0 {name=lm17d lab=y}
C {lab_pin.sym} 1820 1100 0 0 {name=lm17b lab=vss}
T {dummy, half of M5: d rising takes back the charge that M5 leaves on an evaluated y when x falls} 1850 1040 0 0 0.2 0.2 {}
