# nbc_div4_conv: CML to CMOS converter, front end mirrored about x = 0, divider and inverters on the right
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_conv

set left -18.2
set right 28.1
set top 25.3

# Via1 on a strip or bar whose own Metal1 is too close to a neighbour for the 0.4 um
# pads of via. The Metal2 pad gives the endcap that a 0.26 um track end lacks (M2.c1).
proc cut1 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 over a resistor contact that is wired on Metal1 only, for the area of the
# generator's own Metal2 (M2.d)
proc rpad {name pin} {
    lassign [pin $name $pin] x y
    set inward [expr {$pin eq "R1" ? -1 : 1}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - $inward * 0.1}] [expr {$x + 0.25}] [expr {$y + $inward * 0.3}]
}

# strips of a device with 2 or 4 fingers, left to right: the generator labels all but the
# last, which is the mirror image of D0 about the device centre
proc strips {name} {
    lassign $::placed($name) cell x y orient
    lassign [pin $name D0] dx dy
    set last [list [on_grid [expr {2 * $x - $dx}]] $dy]
    set found [list [list $dx $dy]]
    for {set k 1} {$k < 8} {incr k} {
        lassign [pin $name [expr {$k % 2 ? "S" : "D"}]$k] sx sy
        if {$sy == $dy} { lappend found [list $sx $sy] }
    }
    lappend found $last
    return [lsort -real -index 0 $found]
}

# drains of a device with an even finger count: every other strip from the first
proc drains {name} {
    set found {}
    foreach {drain source} [concat [strips $name] {{}}] { lappend found $drain }
    return $found
}

proc sources {name} {
    set found {}
    foreach {drain source} [strips $name] {
        if {$source ne ""} { lappend found $source }
    }
    return $found
}

# last gate contact of a device with an even finger count
proc lastgate {name} {
    for {set k 7} {$k > 0} {incr k -1} {
        lassign [pin $name G$k] gx gy
        lassign [pin $name G0] g0x g0y
        if {$gy == $g0y} { return [list $gx $gy] }
    }
    error "lastgate: $name has one gate"
}

# front end: followers, coupling caps, tail, pair and mirror load
set xq 9.5
npn  q1 1 [expr {-$xq}] 20.5
npn  q2 1 $xq 20.5 h
cmim c1 [expr {-$xq}] 5.0 8.2 8.2
cmim c2 $xq 5.0 8.2 8.2
mos m5 nmos 0 4.7 8 1.0 2
set xp 1.75
# m4 is 3 % wider than m3 for the designed offset of the schematic, its top edge level with m3
mos m4 nmos [expr {-$xp}] 11.5375 4.125 0.26 4 v
mos m3 nmos $xp 11.6 4 0.26 4 v
mos m7 pmos [expr {-$xp}] 15.95 3 0.26 4
mos m6 pmos $xp 15.95 3 0.26 4 h

# follower loads outside the caps, gate bias resistors between the caps and the pair
rppd r1 -15.0 8.5 0.5 14.46
rppd r3 -16.7 8.5 0.5 14.46
rppd r2 15.0 8.5 0.5 14.46 h
rppd r4 16.7 8.5 0.5 14.46 h
set xr5 4.4
rppd r5 [expr {-$xr5}] 4.85 0.5 7.23
rppd r6 $xr5 4.85 0.5 7.23 h

# gate bias divider on the right
rppd r7 18.9 8.5 0.5 14.46
rppd r8 20.6 8.5 0.5 14.46
rppd r9 22.3 8.5 0.5 14.46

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

# tail: sources to vss, gates to vbc at the bottom edge on Metal2, between the first
# drain and source so that it misses the ts risers
foreach source [sources m5] {
    lassign $source sx sy
    rect metal1 [expr {$sx - 0.13}] 0 [expr {$sx + 0.13}] $sy
}
lassign [pin m5 G0] g1x gy
lassign [lastgate m5] g2x gy
track metal1 0.2 [list [expr {$g1x - 0.13}] $gy [expr {$g2x + 0.13}] $gy]
set vbc_x [lindex [pin m5 G0] 0]
set vbc_y [expr {$gy - 0.1}]
via 1 2 $vbc_x $vbc_y
track metal2 0.3 [list $vbc_x $vbc_y $vbc_x -0.15]

# ts: tail drains up to a Metal2 bar across the pair sources. A drain that comes up close
# beside a source jogs onto it, to leave no Metal2 notch under the bar.
set tail_via 8.2
set pair_via 10.0
set jog_y 9.3
set ts_points {}
foreach name {m4 m3} {
    foreach source [sources $name] {
        lassign $source px py
        cut1 $px $pair_via
        lappend ts_points $px
    }
}
foreach tail [drains m5] {
    lassign $tail tx ty
    cut1 $tx $tail_via
    set near [lindex [lsort -real -command {apply {{a b} {
        upvar tx tx
        expr {abs($a - $tx) < abs($b - $tx) ? -1 : 1}
    }}} $ts_points] 0]
    if {abs($near - $tx) < 0.6} {
        track metal2 0.26 [list $tx $tail_via $tx $jog_y $near $jog_y $near $pair_via]
    } else {
        track metal2 0.26 [list $tx $tail_via $tx $pair_via]
    }
}
set ts_points [lsort -real $ts_points]
track metal2 0.26 [list [lindex $ts_points 0] $pair_via [lindex $ts_points end] $pair_via]

# pair and load drains meet on a bar between the rows
set bar_y 14.025
foreach {n p} {m4 m7 m3 m6} {
    set xs {}
    foreach drain [drains $n] {
        lassign $drain x ny
        lappend xs $x
    }
    lassign [lindex [drains $p] 0] px py
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.13}] [expr {$bar_y - 0.15}] \
        [expr {[lindex $xs end] + 0.13}] [expr {$bar_y + 0.15}]
    foreach x $xs {
        rect metal1 [expr {$x - 0.13}] $ny [expr {$x + 0.13}] $py
    }
}

# mirror gates: one bar over both loads, tied to da outside m6
lassign [pin m7 G0] gx gy
set da_x 3.75
track metal1 0.2 [list [expr {$gx - 0.13}] $gy $da_x $gy]
track metal1 0.26 [list $da_x $gy $da_x $bar_y [expr {$da_x - 0.75}] $bar_y]

# load sources to vdd through the well tie
set tap_y 18.05
ntap -3.3 [expr {$tap_y - 0.15}] 3.3 [expr {$tap_y + 0.15}]
foreach name {m7 m6} {
    foreach source [sources $name] {
        lassign $source sx sy
        cut1 $sx 15.5
        cut1 $sx $tap_y
        track metal2 0.26 [list $sx 15.5 $sx $tap_y]
    }
}
track metal1 0.3 [list 0 $tap_y 0 $vdd_y]
via 1 2 0 $vdd_y
rect nwell -3.85 [expr {$bar_y + 0.005}] 3.85 [expr {$tap_y + 0.46}]

# ga and gan: pair gates out to a via beside the pair, up to the top of the bias
# resistor, and on to the bottom plate of the cap
set gate_x 3.75
foreach {pair res side} {m4 r5 -1 m3 r6 1} {
    lassign [pin $pair G0] ax py
    lassign [lastgate $pair] bx py
    set vx [expr {$side * $gate_x}]
    set xs [lsort -real [list $ax $bx $vx]]
    track metal1 0.2 [list [lindex $xs 0] $py [lindex $xs 2] $py]
    via 1 2 $vx $py
    lassign [pin $res R1] rx ry
    track metal2 0.3 [list $vx $py $vx $ry $rx $ry]
    set px [expr {$side * ($xr5 + 1.4)}]
    track metal2 0.3 [list $rx $ry $px $ry]
    via 2 5 $px $ry
}

# vg: bias resistor feet joined on Metal3 under the tail, on to the divider
lassign [pin r5 R2] v1x vy
lassign [pin r6 R2] v2x vy
lassign [pin r7 R2] v7x v7y
lassign [pin r8 R2] v8x v8y
foreach x [list $v1x $v2x $v7x $v8x] {
    via 2 3 $x $vy
}
track metal3 0.3 [list $v1x $vy $v8x $vy]
lassign [pin r8 R1] x1 y1
lassign [pin r9 R1] x2 y2
track metal1 0.3 [list $x1 $y1 $x2 $y2]
lassign [pin r9 R2] x y
track metal1 0.3 [list $x $y $x 0]
foreach {name pin} {r8 R1 r9 R1 r9 R2} {
    rpad $name $pin
}
lassign [pin r7 R1] x y
track metal2 0.3 [list $x $y $x $vdd_y]

# fa and fan: emitter, follower load head and top plate stack
foreach {q res cap} {q1 r1 c1 q2 r2 c2} {
    lassign [pin $q E] ex ey
    lassign [pin $res R1] rx ry
    lassign [pin $cap C1] cx cy
    track metal2 0.4 [list $ex $ey $rx $ey]
    track metal2 0.3 [list $rx $ey $rx $ry]
    via 2 6 $ex $ey
    track metal6 1.64 [list $ex $cy $ex $ey]
}

# follower loads: feet joined, far heads to vss outside
foreach {upper lower side} {r1 r3 -1 r2 r4 1} {
    lassign [pin $upper R2] x1 y1
    lassign [pin $lower R2] x2 y2
    track metal1 0.3 [list $x1 $y1 $x2 $y2]
    lassign [pin $lower R1] x y
    set out [expr {$x + $side * 0.9}]
    track metal1 0.3 [list $x $y $out $y $out 0]
    foreach {name pin} [list $upper R2 $lower R2 $lower R1] {
        rpad $name $pin
    }
}

# inputs: both run from the left edge to the centre on Metal3, far apart, then out to the
# bases as mirror images, so a and an carry nearly equal wire lengths
set a_y 22.4
set an_y 18.45
lassign [pin q1 B] b1x by
lassign [pin q2 B] b2x by
track metal3 0.3 [list [expr {$left + 0.15}] $a_y -0.6 $a_y -0.6 $by]
track metal3 0.3 [list [expr {$left + 0.15}] $an_y 0.6 $an_y 0.6 $by]
via 1 3 -0.6 $by
via 1 3 0.6 $by
track metal1 0.24 [list -0.6 $by $b1x $by]
track metal1 0.24 [list 0.6 $by $b2x $by]

# db: the left drains' bar out on Metal3 over the right half and the gan riser, up past m6
# and on to the inverters
set db_up 4.3
set db_y 10.55
set db_x 23.5
set db_from [lindex [lindex [drains m4] end] 0]
via 1 3 $db_from $bar_y
track metal3 0.3 [list $db_from $bar_y $db_up $bar_y $db_up $db_y $db_x $db_y]

# inverter chain right of the divider at the height of db: NMOS gates on top, PMOS gates at
# the bottom, facing across a 0.4 um channel that carries the hops from each output to the
# next gate
set hop_y $db_y
set inv_x {24.35 25.75 27.15}
set vss2_y [expr {$hop_y - 3.2}]
set tap2_y [expr {$hop_y + 5.2}]
foreach {n p w_n l_n w_p l_p} {m8 m9 2 0.13 4 0.26 m10 m11 1 0.26 1 0.13 m12 m13 1.5 0.13 3 0.13} x $inv_x {
    mos $n nmos $x [expr {$hop_y - 0.2 - $w_n / 2.0 - 0.205}] $w_n $l_n 1 h
    mos $p pmos $x [expr {$hop_y + 0.2 + $w_p / 2.0 + 0.205}] $w_p $l_p 1 180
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
via 1 3 $db_x $hop_y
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
label_port vbc metal2 $vbc_x -0.15
label_port a metal3 [expr {$left + 0.2}] $a_y
label_port an metal3 [expr {$left + 0.2}] $an_y
label_port y metal2 [expr {$right - 0.2}] $hop_y

finish_cell nbc_div4_conv
quit -noprompt
