# nbc_div4_buf: CML buffer, pair and loads mirrored about x = 0 over the tail
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_buf

# tail resistor, three in parallel
foreach {name x} {r3a -2.0 r3b 0 r3c 2.0} {
    rppd $name $x 6.0 1.0 9.37
}

# tail transistor, emitters centred on the axis
npn q3 3 -1.85 14.5

# pair and loads, q2 and r1 the mirror images of q1 and r2
npn  q1 1 -4.0 22.2
npn  q2 1 4.0 22.2 h
rppd r2 -4.0 29.5 1.0 3.6
rppd r1 4.0 29.5 1.0 3.6

# rails: vss on a substrate tie, vcc on Metal1
ptap -8.2 -0.15 8.2 0.15
rect metal1 -8.5 -0.3 8.5 0.3
rect metal1 -8.5 32.2 8.5 32.8

# nt: tail resistors up to the tail emitter
foreach name {r3a r3b r3c} {
    lassign [pin $name R2] x y
    track metal1 0.3 [list $x $y $x 0]
}
lassign [pin r3a R1] x1 ty
lassign [pin r3c R1] x2 ty
track metal2 0.3 [list $x1 $ty $x2 $ty]
lassign [pin q3 E] ex ey
track metal2 0.3 [list $ex $ey $ex $ty]

# vb
lassign [pin q3 B] bx by
track metal1 0.24 [list $bx $by -8.5 $by]

# ne: pair emitters down to the tail collector
lassign [pin q1 E] e1x e1y
lassign [pin q2 E] e2x e2y
lassign [pin q3 C] cx cy
track metal2 0.4 [list $e1x $e1y $e2x $e1y]
via 1 2 0 $e1y
track metal1 0.3 [list 0 $e1y 0 $cy]

# inputs
lassign [pin q1 B] b1x b1y
lassign [pin q2 B] b2x b2y
track metal1 0.24 [list $b1x $b1y -8.5 $b1y]
track metal1 0.24 [list $b2x $b2y 8.5 $b2y]

# outputs: collectors up to the loads, loads up to vcc
foreach {q r} {q1 r2 q2 r1} {
    lassign [pin $q C] qx qy
    lassign [pin $r R2] rx ry
    lassign [pin $r R1] tx ty
    track metal1 0.24 [list $rx $qy $rx $ry]
    track metal1 0.3 [list $tx $ty $tx 32.5]
}

# ports in the schematic's order
label_port vcc metal1 -8.0 32.5
label_port vss metal1 -8.0 0
label_port vb metal1 -8.0 $by
label_port a metal1 -8.0 $b1y
label_port an metal1 8.0 $b2y
lassign [pin q2 C] x y
label_port y metal1 $x [expr {$y + 1.0}]
lassign [pin q1 C] x y
label_port yn metal1 $x [expr {$y + 1.0}]

finish_cell nbc_div4_buf
quit -noprompt
