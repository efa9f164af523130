# nbc_div4_bias: the ib_cml and ib_conv terminations with their MIM decoupling
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_bias

# devices, left to right
mos  m0 nmos 2.2 4.0 2 1.0 2
cmim c1 9.6 6.0 8 8
cmim c0 20.6 6.0 10 10
npn  q0 1 31.5 5.5
rppd r0 36.0 6.0 1.0 9.37

# vss rail: substrate tie under Metal1
ptap 0.3 -0.15 36.7 0.15
rect metal1 0 -0.3 37.0 0.3

# ib_conv: NMOS diode, both drains up to the gate bar, on to the top plate of c1
lassign [pin m0 G0] gx gy
lassign [pin m0 D0] dx dy
lassign [pin m0 S1] sx sy
set dx2 [on_grid [expr {2 * $sx - $dx}]]
track metal1 0.26 [list $sx $sy $sx 0]
track metal1 0.2 [list $dx $dy $dx $gy $dx2 $gy $dx2 $dy]
track metal1 0.2 [list $gx $gy $gx 7.2 3.6 7.2]
via 1 6 3.6 7.2
track metal6 1.64 {3.6 7.2 9.6 7.2}

# ib_cml: npn diode, up to the top plate of c0
lassign [pin q0 B] bx by
lassign [pin q0 C] cx cy
track metal1 0.24 [list $bx $by 29.8 $by 29.8 7.2 27.6 7.2]
track metal1 0.24 [list $cx $cy 29.8 $cy]
via 1 6 27.6 7.2
track metal6 1.64 {20.6 7.2 27.6 7.2}

# emitter degeneration to vss
lassign [pin q0 E] ex ey
lassign [pin r0 R1] r1x r1y
lassign [pin r0 R2] r2x r2y
track metal2 0.3 [list $ex $ey 33.6 $ey 33.6 $r1y $r1x $r1y]
track metal1 0.3 [list $r2x $r2y $r2x 0]

# bottom plates to vss
via 1 5 9.6 0
rect metal5 9.0 -0.41 10.2 1.5
via 1 5 20.6 0
rect metal5 20.0 -0.41 21.2 0.5

# ports in the schematic's order
label_port vss metal1 0.5 0
label_port ib_cml metal1 29.8 5.5
label_port ib_conv metal1 3.0 7.2

finish_cell nbc_div4_bias
quit -noprompt
