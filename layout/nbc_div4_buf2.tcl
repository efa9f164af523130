# nbc_div4_buf2: CML buffer of TFF2, pair and loads mirrored about x = 0 over the tail
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_buf2

set edge 7.4

# tail resistor, two in parallel
foreach {name x} {r3a -1.0 r3b 1.0} {
    rppd $name $x 6.0 1.0 9.37
}

# tail transistor, emitters centred on the axis
npn q3 2 -0.925 14.5

# pair and loads, q2 and r1 the mirror images of q1 and r2
npn  q1 1 -4.0 22.2
npn  q2 1 4.0 22.2 h
rppd r2 -4.0 30.46 1.0 5.52
rppd r1 4.0 30.46 1.0 5.52

# rails: vss on a substrate tie, vcc on Metal1
ptap [expr {-$edge + 0.3}] -0.15 [expr {$edge - 0.3}] 0.15
rect metal1 -$edge -0.3 $edge 0.3
rect metal1 -$edge 34.1 $edge 34.7

# nt: tail resistors up to the tail emitter
foreach name {r3a r3b} {
    lassign [pin $name R2] x y
    track metal1 0.3 [list $x $y $x 0]
}
lassign [pin r3a R1] x1 ty
lassign [pin r3b R1] x2 ty
track metal2 0.3 [list $x1 $ty $x2 $ty]
lassign [pin q3 E] ex ey
track metal2 0.3 [list $ex $ey $ex $ty]

# vb: down to the bottom edge on Metal2 on both sides, so a and an see the same wire
# beside them
lassign [pin q3 B] bx by
track metal1 0.24 [list -3.2 $by 3.2 $by]
foreach x [list -3.2 3.2] {
    via 1 2 $x $by
    track metal2 0.3 [list $x $by $x -0.15]
}

# ne: pair emitters down to the tail collector
lassign [pin q1 E] e1x e1y
lassign [pin q2 E] e2x e2y
lassign [pin q3 C] cx cy
track metal2 0.4 [list $e1x $e1y $e2x $e1y]
via 1 2 0 $e1y
track metal1 0.3 [list 0 $e1y 0 $cy]

# inputs: bases out to the sides, down to the bottom edge on Metal2
foreach {q x} {q1 -6.45 q2 6.45} {
    lassign [pin $q B] bx by
    track metal1 0.24 [list $bx $by $x $by]
    via 1 2 $x $by
    track metal2 0.3 [list $x $by $x -0.15]
}

# outputs: collectors up to the loads, loads up to vcc
foreach {q r} {q1 r2 q2 r1} {
    lassign [pin $q C] qx qy
    lassign [pin $r R2] rx ry
    lassign [pin $r R1] tx ty
    track metal1 0.24 [list $rx $qy $rx $ry]
    track metal1 0.3 [list $tx $ty $tx 34.4]
}

# Metal3 output tracks span the cell, so y and yn carry the same length of wire. They
# are kept 2.5 um apart to hold their coupling down.
foreach {q y} {q1 24.3 q2 26.8} {
    lassign [pin $q C] x
    via 1 3 $x $y
    track metal3 0.2 [list [expr {-$edge + 0.1}] $y [expr {$edge - 0.1}] $y]
}

# ports in the schematic's order
label_port vcc metal1 [expr {-$edge + 0.5}] 34.4
label_port vss metal1 [expr {-$edge + 0.5}] 0
label_port vb metal2 -3.2 -0.15
label_port a metal2 -6.45 -0.15
label_port an metal2 6.45 -0.15
label_port y metal3 [expr {$edge - 0.1}] 26.8
label_port yn metal3 [expr {$edge - 0.1}] 24.3

finish_cell nbc_div4_buf2
quit -noprompt
