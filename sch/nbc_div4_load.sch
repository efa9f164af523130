v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy clock load on Q} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vss}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=dq}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=dqn}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C3 model=cap_cmim w=4.42e-6 l=4.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l4 lab=dq}
C {lab_pin.sym} 800 30 0 0 {name=l5 lab=vss}
T {30.0 fF: the clock input of TFF2 that the I buffer drives} 840 50 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 model=cap_cmim w=4.42e-6 l=4.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l6 lab=dqn}
C {lab_pin.sym} 1200 30 0 0 {name=l7 lab=vss}
T {30.0 fF: the same on dqn} 1240 50 0 0 0.15 0.15 {}
