# nbc_div4_conv: CML to CMOS converter, front end mirrored about x = 0, inverters on the right
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_conv

set left -12.2
set right 17.1
set top 17.8

# Via1 on a strip or bar whose own Metal1 is too close to a neighbour for the 0.4 um
# pads of via. The Metal2 pad gives the endcap that a 0.26 um track end lacks (M2.c1).
proc cut1 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# third strip of a two-finger device, the mirror image of D0 about the device centre
proc strip2 {name} {
    lassign $::placed($name) cell x y
    lassign [pin $name D0] dx dy
    return [list [on_grid [expr {2 * $x - $dx}]] $dy]
}

# front end: followers, level shifts, caps
npn  q1 1 -7.85 13.0
npn  q2 1 7.85 13.0 h
rppd r1 -3.6 8.5 0.5 14.46
rppd r2 3.6 8.5 0.5 14.46 h
cmim c1 -7.3 5.0 8.2 8.2
cmim c2 7.3 5.0 8.2 8.2

# sinks and tail, gates on top
mos m1 nmos -2.2 2.7 4 0.5
mos m5 nmos 0 2.7 4 0.5 2
mos m2 nmos 2.2 2.7 4 0.5 1 h

# pair with gates at the bottom, mirror load with gates on top; the generator's w is
# the width of one finger
mos m4 nmos -0.88 6.6 2 0.13 2 v
mos m3 nmos 0.88 6.6 2 0.13 2 v
mos m7 pmos -0.88 9.2 1.5 0.13 2
mos m6 pmos 0.88 9.2 1.5 0.13 2 h

# rails: vss on a substrate tie, vcc on Metal1, vdd on Metal2 below it
ptap [expr {$left + 0.3}] -0.15 [expr {$right - 0.3}] 0.15
rect metal1 $left -0.3 $right 0.3
rect metal1 $left [expr {$top - 0.3}] $right [expr {$top + 0.3}]
set vdd_y [expr {$top - 1.1}]
rect metal2 $left [expr {$vdd_y - 0.3}] $right [expr {$vdd_y + 0.3}]

# followers: collectors to vcc
foreach q {q1 q2} {
    lassign [pin $q C] cx cy
    rect metal1 [expr {$cx - 0.2}] $cy [expr {$cx + 0.2}] $top
}

# sources to vss
foreach name {m1 m2} {
    lassign [pin $name S] sx sy
    rect metal1 [expr {$sx - 0.13}] 0 [expr {$sx + 0.13}] $sy
}
lassign [pin m5 S1] sx sy
rect metal1 -0.13 0 0.13 $sy

# vbc: one bar over the three gates, down to the bottom edge on Metal2
lassign [pin m1 G] g1x gy
lassign [pin m2 G] g2x gy
track metal1 0.2 [list [expr {$g1x - 0.13}] $gy [expr {$g2x + 0.13}] $gy]
set vbc_y [expr {$gy + 0.175}]
via 1 2 0 $vbc_y
track metal2 0.3 [list 0 $vbc_y 0 -0.15]

# ts: tail drains straight up to the pair sources, joined at the pair
set tail_via 4.2
set pair_via 6.0
foreach {tail pair} [list [pin m5 D0] m4 [strip2 m5] m3] {
    lassign $tail tx ty
    lassign [pin $pair S1] px py
    cut1 $tx $tail_via
    cut1 $px $pair_via
    track metal2 0.26 [list $tx $tail_via $px $pair_via]
}
track metal2 0.26 [list -0.88 $pair_via 0.88 $pair_via]

# pair and load drains meet on a bar between the rows
set bar_y 8.025
foreach {n p} {m4 m7 m3 m6} {
    lassign [pin $n D0] nx ny
    lassign [strip2 $n] nx2 ny
    lassign [pin $p D0] px py
    lassign [strip2 $p] px2 py
    set xs [lsort -real [list $nx $nx2]]
    rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$bar_y - 0.15}] \
        [expr {[lindex $xs 1] + 0.13}] [expr {$bar_y + 0.15}]
    foreach x $xs {
        rect metal1 [expr {$x - 0.13}] $ny [expr {$x + 0.13}] $py
    }
}

# mirror gates: one bar over both loads, tied to da outside m6
lassign [pin m7 G0] gx gy
set da_x 1.95
track metal1 0.2 [list [expr {$gx - 0.13}] $gy $da_x $gy]
track metal1 0.26 [list $da_x $gy $da_x $bar_y 1.4 $bar_y]

# pair gates: ga and gan bars out to the sink drains
foreach {pair sink} {m4 m1 m3 m2} {
    lassign [pin $pair G0] ax py
    lassign [pin $pair G1] bx py
    lassign [pin $sink D] sx sy
    set xs [lsort -real [list $ax $bx $sx]]
    track metal1 0.2 [list [lindex $xs 0] $py [lindex $xs 2] $py]
    via 1 2 $sx $py
}

# ga and gan: sink drain, resistor foot, bottom plate stack
foreach {sink res pair} {m1 r1 m4 m2 r2 m3} {
    lassign [pin $sink D] sx sy
    lassign [pin $res R2] rx ry
    lassign [pin $pair G0] gx gy
    cut1 $sx $ry
    track metal2 0.26 [list $sx $ry $sx $gy]
    track metal2 0.3 [list $sx $ry $rx $ry]
    via 2 5 $rx $ry
}

# fa and fan: emitter, resistor head and top plate stack
foreach {q res cap} {q1 r1 c1 q2 r2 c2} {
    lassign [pin $q E] ex ey
    lassign [pin $res R1] rx ry
    lassign [pin $cap C1] cx cy
    track metal2 0.4 [list $ex $ey $rx $ey]
    track metal2 0.3 [list $rx $ey $rx $ry]
    via 2 6 $ex $ey
    track metal6 1.64 [list $ex $cy $ex $ey]
}

# load sources to vdd through the well tie
set tap_y 10.55
ntap -1.3 [expr {$tap_y - 0.15}] 1.3 [expr {$tap_y + 0.15}]
foreach name {m7 m6} {
    lassign [pin $name S1] sx sy
    cut1 $sx 9.5
    cut1 $sx $tap_y
    track metal2 0.26 [list $sx 9.5 $sx $tap_y]
}
track metal1 0.3 [list 0 $tap_y 0 $vdd_y]
via 1 2 0 $vdd_y
rect nwell -1.85 8.03 1.85 [expr {$tap_y + 0.46}]

# inputs: both run from the left edge to the centre on Metal3, far apart, then out to the
# bases as mirror images, so a and an carry nearly equal wire lengths
set a_y 14.9
set an_y 10.95
lassign [pin q1 B] b1x by
lassign [pin q2 B] b2x by
track metal3 0.3 [list [expr {$left + 0.15}] $a_y -0.6 $a_y -0.6 $by]
track metal3 0.3 [list [expr {$left + 0.15}] $an_y 0.6 $an_y 0.6 $by]
via 1 3 -0.6 $by
via 1 3 0.6 $by
track metal1 0.24 [list -0.6 $by $b1x $by]
track metal1 0.24 [list 0.6 $by $b2x $by]

# db: along the gap between the rows, up past m6 and above c2 to the inverters
set db_up 1.5
set db_y 10.55
set db_x 12.5
cut1 -0.88 $bar_y
track metal2 0.3 [list -1.1 $bar_y $db_up $bar_y $db_up $db_y $db_x $db_y]

# inverter chain right of q2 at the height of db: NMOS gates on top, PMOS gates at the
# bottom, facing across a 0.4 um channel that carries the hops from each output to the
# next gate
set hop_y $db_y
set inv_x {13.25 14.65 16.05}
set vss2_y [expr {$hop_y - 2.75}]
set tap2_y [expr {$hop_y + 4.05}]
foreach {n p w_n w_p} {m8 m9 1 2 m10 m11 0.5 1 m12 m13 1.5 3} x $inv_x {
    mos $n nmos $x [expr {$hop_y - 0.2 - $w_n / 2.0 - 0.205}] $w_n 0.13 1 h
    mos $p pmos $x [expr {$hop_y + 0.2 + $w_p / 2.0 + 0.205}] $w_p 0.13 1 180
    rect metal1 [expr {$x - 0.13}] [expr {$hop_y - 0.36}] [expr {$x + 0.13}] [expr {$hop_y + 0.36}]
    lassign [pin $n S] sx sy
    rect metal1 [expr {$sx - 0.13}] $vss2_y [expr {$sx + 0.13}] $sy
    lassign [pin $p S] sx sy
    rect metal1 [expr {$sx - 0.13}] $sy [expr {$sx + 0.13}] $tap2_y
    lassign [pin $n D] nx ny
    lassign [pin $p D] px py
    cut1 $nx $ny
    cut1 $px $py
    track metal2 0.26 [list $nx $ny $nx $py]
}
via 1 2 $db_x $hop_y
track metal1 0.2 [list $db_x $hop_y [lindex $inv_x 0] $hop_y]

# each output on to the next gate, y out on the right edge
foreach {n next} [list m8 [lindex $inv_x 1] m10 [lindex $inv_x 2]] {
    lassign [pin $n D] nx ny
    set vx [expr {$nx + 0.4}]
    via 1 2 $vx $hop_y
    rect metal2 [expr {$nx - 0.13}] [expr {$hop_y - 0.2}] $vx [expr {$hop_y + 0.2}]
    track metal1 0.2 [list $vx $hop_y $next $hop_y]
}
lassign [pin m12 D] yx yy
track metal2 0.3 [list $yx $hop_y [expr {$right - 0.15}] $hop_y]

# substrate tie under the NMOS row, down to the vss rail
set x1 [expr {[lindex $inv_x 0] - 0.4}]
set x2 [expr {[lindex $inv_x 2] + 0.4}]
set vss2_x [expr {$x2 + 0.35}]
ptap $x1 [expr {$vss2_y - 0.15}] $x2 [expr {$vss2_y + 0.15}]
track metal1 0.3 [list $x1 $vss2_y $vss2_x $vss2_y $vss2_x 0]

# well tie over the PMOS row, up to the vdd rail
set tap2_x [lindex $inv_x 1]
ntap $x1 [expr {$tap2_y - 0.15}] $x2 [expr {$tap2_y + 0.15}]
via 1 2 $tap2_x $tap2_y
track metal2 0.3 [list $tap2_x $tap2_y $tap2_x $vdd_y]
rect nwell [expr {[lindex $inv_x 0] - 0.72}] $hop_y [expr {[lindex $inv_x 2] + 0.72}] [expr {$tap2_y + 0.46}]

# ports in the schematic's order
label_port vcc metal1 [expr {$left + 0.5}] $top
label_port vdd metal2 [expr {$left + 0.5}] $vdd_y
label_port vss metal1 [expr {$left + 0.5}] 0
label_port vbc metal2 0 -0.15
label_port a metal3 [expr {$left + 0.2}] $a_y
label_port an metal3 [expr {$left + 0.2}] $an_y
label_port y metal2 [expr {$right - 0.2}] $hop_y

finish_cell nbc_div4_conv
quit -noprompt
