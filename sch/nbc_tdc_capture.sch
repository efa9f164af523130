v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=clkb}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=d}
C {opin.sym} -400 -400 0 0 {name=p6 lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {0.5u: the stacked pmos pair sets x as fast as the nmos pair, so rising and falling taps are taken at the same time} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=x}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=p1}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {clk side of the stack, next to x against charge sharing} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=n1}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {0.4u: closes at the falling clkb, so x is held both ways while clk is high} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {0.4u: input, load on the tap with MP1} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {0.3u: precharge of y while clk is low} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l21 lab=y}
C {lab_pin.sym} -20 260 0 0 {name=l22 lab=x}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=n2}
C {lab_pin.sym} 20 260 0 0 {name=l24 lab=vss}
T {0.3u: evaluation, it sets the capture delay} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l25 lab=n2}
C {lab_pin.sym} 280 260 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 320 290 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l28 lab=vss}
T {0.3u: clk foot of the evaluation stack} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=MP4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l29 lab=qb}
C {lab_pin.sym} 580 260 0 0 {name=l30 lab=y}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 620 260 0 0 {name=l32 lab=vdd}
T {0.3u: drives one flop input and a short wire} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 0 {name=l33 lab=qb}
C {lab_pin.sym} 880 260 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 920 290 0 0 {name=l35 lab=n3}
C {lab_pin.sym} 920 260 0 0 {name=l36 lab=vss}
T {0.3u: clk side of the output stack} 940 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l37 lab=n3}
C {lab_pin.sym} 1180 260 0 0 {name=l38 lab=y}
C {lab_pin.sym} 1220 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l40 lab=vss}
T {0.3u: stacked pull-down, same as MN4} 1240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l41 lab=x}
C {lab_pin.sym} 0 550 0 0 {name=l42 lab=vss}
T {internal wire} 20 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 520 0 0 {name=C2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 300 490 0 0 {name=l43 lab=y}
C {lab_pin.sym} 300 550 0 0 {name=l44 lab=vss}
T {internal wire} 320 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 520 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 490 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 600 550 0 0 {name=l46 lab=vss}
T {output wire} 620 450 0 0 0.2 0.2 {}
T {Flip-flop on the rising clk edge, qb = not d. A clocked inverter takes d while clk is low, then a TSPC stage and a clocked output stage. qb is dynamic while clk is low and holds for one reference cycle.} 900 520 0 0 0.25 0.25 {}
