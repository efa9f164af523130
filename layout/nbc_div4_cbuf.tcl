# nbc_div4_cbuf: CML pair with emitter followers, every device mirrored about x = 0
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_cbuf

set follower 11.1
set edge 15.4

# tail resistors: pair tail in the middle, follower tails below their followers
foreach {name x} {r3a -2.0 r3b 0 r3c 2.0} {
    rppd $name $x 6.0 1.0 9.37
}
foreach {name x} [list r7a [expr {-$follower - 1.0}] r7b [expr {-$follower + 1.0}] \
        r6a [expr {$follower - 1.0}] r6b [expr {$follower + 1.0}]] {
    rppd $name $x 6.0 1.0 9.37
}

# tail transistors, emitters centred under the pair and the followers
npn q3 3 -1.85 14.5
npn q7 2 [expr {-$follower - 0.925}] 14.5
npn q6 2 [expr {$follower + 0.925}] 14.5 h

# pair and followers, the right half the mirror image of the left
npn q1 1 -4.0 22.2
npn q2 1 4.0 22.2 h
npn q5 1 -$follower 22.2
npn q4 1 $follower 22.2 h

# loads
rppd r1 -4.0 29.5 1.0 3.6
rppd r2 4.0 29.5 1.0 3.6

# rails: vss on a substrate tie, vcc on Metal1
ptap [expr {-$edge + 0.3}] -0.15 [expr {$edge - 0.3}] 0.15
rect metal1 -$edge -0.3 $edge 0.3
rect metal1 -$edge 32.2 $edge 32.8

# tail resistors to vss, their tops joined and up to the tail emitters
foreach {q group} {q3 {r3a r3b r3c} q7 {r7a r7b} q6 {r6a r6b}} {
    foreach name $group {
        lassign [pin $name R2] x y
        track metal1 0.3 [list $x $y $x 0]
    }
    lassign [pin [lindex $group 0] R1] x1 ty
    lassign [pin [lindex $group end] R1] x2 ty
    track metal2 0.3 [list $x1 $ty $x2 $ty]
    lassign [pin $q E] ex ey
    track metal2 0.3 [list $ex $ey $ex $ty]
}

# vb: one line over the three tail bases, down to the bottom edge on Metal2 on both
# sides, so a and an see the same wire beside them
lassign [pin q7 B] x1 by
lassign [pin q6 B] x2 by
track metal1 0.24 [list $x1 $by $x2 $by]
foreach x [list -4.0 4.0] {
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

# inputs: bases out towards the followers, down to the bottom edge on Metal2
foreach {q x} {q1 -6.45 q2 6.45} {
    lassign [pin $q B] bx by
    track metal1 0.24 [list $bx $by $x $by]
    via 1 2 $x $by
    track metal2 0.3 [list $x $by $x -0.15]
}

# xn and xp: collectors up to the loads, loads up to vcc, follower bases
foreach {q r f x} {q1 r1 q5 -8.0 q2 r2 q4 8.0} {
    lassign [pin $q C] qx qy
    lassign [pin $r R2] rx ry
    lassign [pin $r R1] tx ty
    lassign [pin $f B] fx fy
    track metal1 0.24 [list $rx $qy $rx $ry]
    track metal1 0.3 [list $tx $ty $tx 32.5]
    track metal1 0.24 [list $rx 25.0 $x 25.0 $x $fy $fx $fy]
}

# followers: collectors to vcc, emitters down to their tails
foreach {f t} {q5 q7 q4 q6} {
    lassign [pin $f C] cx cy
    track metal1 0.3 [list $cx $cy $cx 32.5]
    lassign [pin $f E] ex ey
    lassign [pin $t C] tx ty
    track metal2 0.3 [list $ex $ey $tx $ty]
    via 1 2 $tx $ty
}

# Outputs: both tracks span the cell, so y and yn carry the same length of wire. They
# are kept 3.7 um apart because at 0.8 um pitch they coupled 2.6 fF to each other.
lassign [pin q5 E] x5 y5
lassign [pin q4 E] x4 y4
foreach {x y} [list $x5 16.6 $x4 20.3] {
    via 2 3 $x $y
    track metal3 0.2 [list [expr {-$edge + 0.1}] $y [expr {$edge - 0.1}] $y]
}

# ports in the schematic's order
label_port vcc metal1 [expr {-$edge + 0.5}] 32.5
label_port vss metal1 [expr {-$edge + 0.5}] 0
label_port vb metal2 -4.0 -0.15
label_port a metal2 -6.45 -0.15
label_port an metal2 6.45 -0.15
label_port y metal3 [expr {$edge - 0.1}] 20.3
label_port yn metal3 [expr {$edge - 0.1}] 16.6

finish_cell nbc_div4_cbuf
quit -noprompt
