# nbc_div4: top cell, the I path left and the Q path right as mirror images about x = 0
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4

# Leaf cells are read from their build; the path comes after start_cell, which would
# otherwise load the previous top from there
addpath $build_dir

# Box of a cell in its own coordinates, and of a placed instance in the top cell
proc cellbox {cell} {
    load $cell
    select top cell
    set values [box values]
    load $::top_cell
    return $values
}

proc cellpin {cell port} {
    load $cell
    box values 0 0 0 0
    findlabel $port
    set values [lrange [box values] 0 1]
    load $::top_cell
    return $values
}

proc bounds {name} {
    lassign $::placed($name) cell x y orient
    lassign [cellbox $cell] x1 y1 x2 y2
    switch -- $orient {
        0 { return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] }
        h { return [list [expr {$x - $x2}] [expr {$y + $y1}] [expr {$x - $x1}] [expr {$y + $y2}]] }
        default { error "bounds: orientation $orient of $name is not handled" }
    }
}

proc left {name} { return [lindex [bounds $name] 0] }
proc right {name} { return [lindex [bounds $name] 2] }
proc top {name} { return [lindex [bounds $name] 3] }
proc px {name port} { return [lindex [pin $name $port] 0] }
proc py {name port} { return [lindex [pin $name $port] 1] }

# Write the top and its own device cells only. The leaf cells' .mag files belong to their
# own scripts, which may be writing them at the same moment.
proc save_top {name} {
    select top cell
    puts "$name: [box width] x [box height] um"
    set here [pwd]
    file mkdir $::build_dir
    cd $::build_dir
    foreach instance [array names ::placed] {
        set cell [lindex $::placed($instance) 0]
        if {[string match sg13_* $cell]} {
            load $cell
            save $cell
        }
    }
    load $name
    save $name
    gds write $name.gds
    cd $here
}

# Signal wires: Metal3 along x, Metal4 along y, Metal5 along x over the cells
proc m3 {points} { track metal3 0.3 $points }
proc m4 {x y1 y2} { track metal4 0.3 [list $x $y1 $x $y2] }
proc m5 {points} { track metal5 0.3 $points }

# an edge port on Metal3 out to a Metal4 column
proc edge_to_column {name port x} {
    lassign [pin $name $port] px py
    m3 [list $px $py $x $py]
    via 3 4 $x $py
}

# a bottom port on Metal2 down to a Metal3 track
proc bottom_to_track {name port y} {
    lassign [pin $name $port] px py
    set pad [expr {$py - 0.45}]
    track metal2 0.3 [list $px $py $px $pad]
    via 2 4 $px $pad
    m4 $px $pad $y
    via 3 4 $px $y
}

# an edge port on Metal1 out to a via stack at x
proc m1_edge_to {name port x to} {
    lassign [pin $name $port] px py
    track metal1 0.24 [list $px $py $x $py]
    via 1 $to $x $py
}

set gap 3.0
set latch_half [lindex [cellbox nbc_div4_latch] 2]
set latch2_half [lindex [cellbox nbc_div4_latch2] 2]
set buf_half [lindex [cellbox nbc_div4_buf] 2]
set buf2_half [lindex [cellbox nbc_div4_buf2] 2]
set cbuf_half [lindex [cellbox nbc_div4_cbuf] 2]

# Row 0: input buffer on the axis
place Xin nbc_div4_cbuf 0 0

# Row 1: TFF1, the slave on the axis, the master left, the feedback buffer right
set y1 [expr {[top Xin] + 2.5}]
place Xs1 nbc_div4_latch 0 $y1
place Xm1 nbc_div4_latch [expr {-2.0 * $latch_half - $gap}] $y1
place Xf1 nbc_div4_buf [expr {$latch_half + $gap + $buf_half}] $y1 h

# Row 2: I buffer and Q dummy mirrored, the dummy clock load between them
set y_bc [expr {[top Xs1] + 1.0}]
set y_b0 [expr {$y_bc + 0.8}]
set y_b1 [expr {$y_b0 + 0.8}]
set y_b2 [expr {$y_b1 + 0.8}]
set y2 [expr {$y_b2 + 1.5}]
set col_a [expr {-$latch_half - 2.0}]
set col_b [expr {-$latch_half - 1.0}]
set load_x [expr {$col_a - 3.2}]
place Xload nbc_div4_load $load_x $y2
set row2_half [expr {-$load_x + 1.0 + $cbuf_half}]
place Xbi nbc_div4_cbuf [expr {-$row2_half}] $y2
place Xbq nbc_div4_cbuf $row2_half $y2 h

# Converters outside the buffers with their outputs outwards, columns to their inputs
# in the gap
set conv_box [cellbox nbc_div4_conv]
set conv_gap 4.0
set conv_right [expr {[left Xbi] - $conv_gap}]
place Xci nbc_div4_conv [expr {$conv_right + [lindex $conv_box 0]}] $y2 h
place Xcq nbc_div4_conv [expr {-$conv_right - [lindex $conv_box 0]}] $y2

# Row 3: TFF2 above the I buffer, mirrored so its clock inputs face the axis
set y_cc [expr {[top Xbi] + 1.0}]
set y_c0 [expr {$y_cc + 0.8}]
set y_c1 [expr {$y_c0 + 0.8}]
set y_c2 [expr {$y_c1 + 0.8}]
set y3 [expr {$y_c2 + 1.5}]
place Xs2 nbc_div4_latch2 [expr {-$row2_half}] $y3 h
place Xm2 nbc_div4_latch2 [expr {-$row2_half + 2.0 * $latch2_half + $gap}] $y3 h
place Xf2 nbc_div4_buf2 [expr {[left Xs2] - $gap - $buf2_half}] $y3
place Xcf nbc_div4_conv [expr {[right Xm2] + 2.0 + $gap - [lindex $conv_box 0]}] $y3

# Row 0, left of the input buffer: bias, its ib_cml stack under the ib_cml trunk
set ib_x [expr {[left Xm1] - 4.0}]
place Xbias nbc_div4_bias [expr {$ib_x - 27.6}] 0
puts "placed: row 1 at $y1, row 2 at $y2, row 3 at $y3"

# TFF1 clocks: ck1 and ck1n from the input buffer tracks, which span its width
set ck1_y [py Xin y]
set ck1n_y [py Xin yn]
set outer_a [expr {[left Xm1] - 2.0}]
set outer_b [expr {[left Xm1] - 1.0}]
via 3 4 $col_a $ck1n_y
m4 $col_a $ck1n_y [py Xs1 ck]
edge_to_column Xs1 ck $col_a
via 3 4 $col_b $ck1_y
m4 $col_b $ck1_y [py Xs1 ckn]
edge_to_column Xs1 ckn $col_b
set in_left [expr {[left Xin] + 0.15}]
m3 [list $in_left $ck1_y $outer_a $ck1_y]
via 3 4 $outer_a $ck1_y
m4 $outer_a $ck1_y [py Xm1 ck]
edge_to_column Xm1 ck $outer_a
m3 [list $in_left $ck1n_y $outer_b $ck1n_y]
via 3 4 $outer_b $ck1n_y
m4 $outer_b $ck1n_y [py Xm1 ckn]
edge_to_column Xm1 ckn $outer_b

# i and in: master outputs across the left gap into the slave, on up to channel B.
# q and qn are their mirror images in the right gap. The feedback buffer's inputs hang
# on q and qn, so i and in carry the same pieces of wire as open stubs.
set an_y [py Xf1 an]
set leg_y [py Xs1 qn]
set leg_x [expr {[right Xf1] + 1.0}]
foreach side {-1 1} {
    set a [expr {$side * -$col_a}]
    set b [expr {$side * -$col_b}]
    if {$side < 0} {
        edge_to_column Xm1 q $a
        edge_to_column Xs1 d $a
        edge_to_column Xm1 qn $b
        edge_to_column Xs1 dn $b
    } else {
        edge_to_column Xs1 q $a
        edge_to_column Xs1 qn $b
        m1_edge_to Xf1 an $a 4
    }
    m4 $a $an_y $y_b1
    via 3 4 $a $y_b1
    m4 $b $leg_y $y_b2
    via 3 4 $b $y_b2
    set x [expr {$side * $leg_x}]
    via 4 5 $b $leg_y
    m5 [list $b $leg_y $x $leg_y]
    via 1 5 $x $leg_y
    set port_x [expr {$side * [px Xf1 a]}]
    track metal1 0.24 [list $x $leg_y $x $an_y $port_x $an_y]
}

# d1 and d1n: feedback buffer outputs over the latches to the master's inputs
set d1_y [expr {[top Xf1] + 1.5}]
foreach {port level column master} [list y 0 $outer_a d yn 0.8 $outer_b dn] {
    lassign [pin Xf1 $port] x y
    set run_y [expr {$d1_y + $level}]
    via 1 4 $x $y
    m4 $x $y $run_y
    via 4 5 $x $run_y
    m5 [list $x $run_y $column $run_y]
    via 4 5 $column $run_y
    m4 $column $run_y [py Xm1 $master]
    edge_to_column Xm1 $master $column
}

# Channel B: i, in, q, qn as mirrored tracks, the I buffer and its dummy hung on them
set conv_a [expr {$conv_right + 1.0}]
set conv_an [expr {$conv_right + 2.0}]
set conv_bias [expr {$conv_right + 3.0}]
foreach side {-1 1} {
    set a [expr {$side * -$col_a}]
    set in_start [expr {$side * -$col_b}]
    set x [expr {$side * -$conv_a}]
    m3 [list $a $y_b1 $x $y_b1]
    via 3 4 $x $y_b1
    set x [expr {$side * -$conv_an}]
    m3 [list $in_start $y_b2 $x $y_b2]
    via 3 4 $x $y_b2
}
foreach {name side} {Xci -1 Xcq 1} {
    set x [expr {$side * -$conv_a}]
    m4 $x $y_b1 [py $name a]
    edge_to_column $name a $x
    set x [expr {$side * -$conv_an}]
    m4 $x $y_b2 [py $name an]
    edge_to_column $name an $x
}
bottom_to_track Xbi a $y_b1
bottom_to_track Xbi an $y_b2
bottom_to_track Xbq a $y_b1
bottom_to_track Xbq an $y_b2

# dq and dqn: dummy buffer outputs to the load
set x [expr {[right Xload] + 2.0}]
foreach {port load_port} {y dq yn dqn} {
    set y [py Xbq $port]
    lassign [pin Xload $load_port] lx ly
    m3 [list [expr {[left Xbq] + 0.15}] $y $x $y]
    via 3 4 $x $y
    m4 $x $y $ly
    via 3 4 $x $ly
    m3 [list $x $ly $lx $ly]
    set x [expr {$x + 1.0}]
}

# TFF2 clocks: ck2 and ck2n from the I buffer tracks
set ck2_y [py Xbi y]
set ck2n_y [py Xbi yn]
set gap_a [expr {[right Xs2] + 1.0}]
set gap_b [expr {[right Xs2] + 2.0}]
set side_a [expr {[right Xm2] + 1.0}]
set side_b [expr {[right Xm2] + 2.0}]
via 3 4 $gap_b $ck2n_y
m4 $gap_b $ck2n_y [py Xs2 ck]
edge_to_column Xs2 ck $gap_b
via 3 4 $gap_a $ck2_y
m4 $gap_a $ck2_y [py Xs2 ckn]
edge_to_column Xs2 ckn $gap_a
set bi_right [expr {[right Xbi] - 0.15}]
m3 [list $bi_right $ck2_y $side_b $ck2_y]
via 3 4 $side_b $ck2_y
m4 $side_b $ck2_y [py Xm2 ck]
edge_to_column Xm2 ck $side_b
m3 [list $bi_right $ck2n_y $side_a $ck2n_y]
via 3 4 $side_a $ck2n_y
m4 $side_a $ck2n_y [py Xm2 ckn]
edge_to_column Xm2 ckn $side_a

# m2 and m2n: master outputs across the gap into the slave, on up over TFF2
set m2_y [expr {[top Xm2] + 1.0}]
edge_to_column Xm2 q $gap_b
edge_to_column Xs2 d $gap_b
edge_to_column Xm2 qn $gap_a
edge_to_column Xs2 dn $gap_a
m4 $gap_b [py Xm2 q] $m2_y
m4 $gap_a [py Xm2 qn] [expr {$m2_y + 0.8}]

# s2 and s2n: slave outputs down to the feedback buffer inputs under it
set out_a [expr {[left Xs2] - 1.0}]
set out_b [expr {[left Xs2] - 2.0}]
edge_to_column Xs2 q $out_b
m4 $out_b [py Xs2 q] $y_c1
via 3 4 $out_b $y_c1
m3 [list $out_b $y_c1 [px Xf2 an] $y_c1]
bottom_to_track Xf2 an $y_c1
edge_to_column Xs2 qn $out_a
m4 $out_a [py Xs2 qn] $y_c2
via 3 4 $out_a $y_c2
m3 [list $out_a $y_c2 [px Xf2 a] $y_c2]
bottom_to_track Xf2 a $y_c2

# d2 and d2n: feedback buffer outputs over the latches to the master's inputs
set d2_y [expr {[top Xf2] + 1.5}]
set x_f2 [lindex $placed(Xf2) 1]
foreach {port offset level column master} [list y 1.5 0 $side_b d yn -1.5 0.8 $side_a dn] {
    set x [expr {$x_f2 + $offset}]
    set y [py Xf2 $port]
    set run_y [expr {$d2_y + $level}]
    via 3 4 $x $y
    m4 $x $y $run_y
    via 4 5 $x $run_y
    m5 [list $x $run_y $column $run_y]
    via 4 5 $column $run_y
    m4 $column $run_y [py Xm2 $master]
    edge_to_column Xm2 $master $column
}

# ib_cml: trunk on Metal4 from the bias up through the channels
lassign [bounds Xbias] bias_x1
set ib_bottom -1.2
set y_a [expr {$y1 - 1.25}]
m4 $ib_x $ib_bottom $y_c0
foreach y [list $ib_bottom $y_a $y_b0 $y_c0] {
    via 3 4 $ib_x $y
}
lassign [pin Xin vb] x y
track metal2 0.3 [list $x $y $x $ib_bottom]
via 2 3 $x $ib_bottom
m3 [list $x $ib_bottom $ib_x $ib_bottom]
foreach name {Xm1 Xs1} {
    lassign [pin $name vb] x y
    m3 [list $x $y $x $y_a]
}
set vb_x [expr {[right Xf1] + 2.2}]
m1_edge_to Xf1 vb $vb_x 4
m4 $vb_x [py Xf1 vb] $y_a
via 3 4 $vb_x $y_a
m3 [list $ib_x $y_a $vb_x $y_a]
bottom_to_track Xbi vb $y_b0
bottom_to_track Xbq vb $y_b0
m3 [list [px Xbi vb] $y_b0 [px Xbq vb] $y_b0]
foreach name {Xm2 Xs2} {
    lassign [pin $name vb] x y
    m3 [list $x $y $x $y_c0]
}
bottom_to_track Xf2 vb $y_c0
m3 [list [px Xf2 vb] $y_c0 [px Xm2 vb] $y_c0]

# ib_conv: trunk on Metal4 from the bias to channel B, a riser in the gap beside the
# I converter up to channel C. The riser runs beside the I converter's input columns, so
# the Q side gets the same riser as an open stub.
lassign [pin Xbias ib_conv] x y
set ibc_x [expr {$x + 0.6}]
m4 $ibc_x $y $y_bc
via 3 4 $ibc_x $y_bc
set riser [expr {$conv_bias}]
m3 [list [px Xci vbc] $y_bc [px Xcq vbc] $y_bc]
bottom_to_track Xci vbc $y_bc
bottom_to_track Xcq vbc $y_bc
foreach x [list $riser [expr {-$riser}]] {
    via 3 4 $x $y_bc
    m4 $x $y_bc $y_cc
}
via 3 4 $riser $y_cc
m3 [list $riser $y_cc [px Xcf vbc] $y_cc]
bottom_to_track Xcf vbc $y_cc

# m2 and m2n: over TFF2 to the feedback converter
set cf_a [expr {[left Xcf] - 1.0}]
set cf_an [expr {[left Xcf] - 2.0}]
foreach {column level x port} [list $gap_b 0 $cf_a a $gap_a 0.8 $cf_an an] {
    set y [expr {$m2_y + $level}]
    via 3 4 $column $y
    m3 [list $column $y $x $y]
    via 3 4 $x $y
    m4 $x $y [py Xcf $port]
    edge_to_column Xcf $port $x
}

# Calibration taps: two inverters after each converter, the Q tap the mirror image of
# the I tap and left open. Gates face each other across the input line.
proc tap {prefix name side} {
    global y2
    lassign [pin $name y] out_x out_y
    set n_orient [expr {$side > 0 ? "h" : "0"}]
    set p_orient [expr {$side > 0 ? "180" : "v"}]
    set in_y [expr {$y2 + 2.9}]
    set low_y [expr {$y2 + 0.8}]
    set high_y [expr {$y2 + 5.8}]
    set vdd_y [expr {$y2 + 7.0}]
    set start [expr {$out_x + $side * 1.0}]
    set x1 [expr {$start + $side * 1.5}]
    set x2 [expr {$x1 + $side * 2.6}]
    foreach {stage x wn wp} [list 1 $x1 0.3 0.6 2 $x2 0.8 1.6] {
        set n ${prefix}${stage}n
        set p ${prefix}${stage}p
        mos $n nmos $x [expr {$y2 + 1.6}] $wn 0.13 1 $n_orient
        mos $p pmos $x [expr {$y2 + 3.7 + $wp / 2.0 + 0.125}] $wp 0.13 1 $p_orient
        lassign [pin $n G] gx gy
        lassign [pin $p G] hx hy
        rect metal1 [expr {$gx - 0.13}] $gy [expr {$gx + 0.13}] $hy
        lassign [pin $n S] sx sy
        rect metal1 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $y2
        lassign [pin $p S] sx sy
        rect metal1 [expr {$sx - 0.1}] $sy [expr {$sx + 0.1}] $vdd_y
        set node [expr {$x + $side * 1.0}]
        lassign [pin $n D] dx dy
        rect metal1 [expr {$dx - 0.1}] $dy [expr {$dx + 0.1}] $low_y
        track metal1 0.2 [list $dx $low_y $node $low_y $node $high_y]
        lassign [pin $p D] dx dy
        rect metal1 [expr {$dx - 0.1}] $dy [expr {$dx + 0.1}] $high_y
        track metal1 0.2 [list $dx $high_y $node $high_y]
    }
    # input, and the hop from the first output to the second gate
    track metal2 0.3 [list $out_x $out_y $start $out_y $start $in_y]
    via 1 2 $start $in_y
    track metal1 0.2 [list $start $in_y $x1 $in_y]
    track metal1 0.2 [list [expr {$x1 + $side * 1.0}] $in_y $x2 $in_y]
    # rails: substrate tie on vss, well tie on vdd
    set outer [expr {$x2 + $side * 1.3}]
    ptap [expr {min($start, $outer)}] [expr {$y2 - 0.15}] [expr {max($start, $outer)}] [expr {$y2 + 0.15}]
    rect metal1 $start [expr {$y2 - 0.3}] $outer [expr {$y2 + 0.3}]
    rect metal1 $start [expr {$vdd_y - 0.3}] $outer [expr {$vdd_y + 0.3}]
    ntap [expr {min($x1, $x2) - 0.5}] [expr {$vdd_y - 0.15}] [expr {max($x1, $x2) + 0.5}] [expr {$vdd_y + 0.15}]
    rect nwell [expr {min($x1, $x2) - 0.9}] [expr {$y2 + 3.2}] [expr {max($x1, $x2) + 0.9}] [expr {$vdd_y + 0.46}]
    return [list $start $out_y [expr {$x2 + $side * 1.0}] $vdd_y $outer]
}
lassign [tap XMtapi Xci -1] clk_i_x clk_y tap_i_x tap_vdd_y tap_left
lassign [tap XMtapq Xcq 1] clk_q_x clk_y tap_q_x tap_vdd_y tap_right

# Rails: each row's vss and vcc on Metal1 across the row to Metal2 trunks at both sides
set x_min [expr {min([left Xf2], $tap_left, $bias_x1) - 10.0}]
set x_max [expr {max([right Xcf], $tap_right) + 10.0}]
set trunk_vcc [list [expr {$x_min + 1.0}] [expr {$x_max - 1.0}]]
set trunk_vss [list [expr {$x_min + 4.0}] [expr {$x_max - 4.0}]]
set trunk_vdd [list [expr {$x_min + 7.0}] [expr {$x_max - 7.0}]]
set y_low -3.0
set y_high [expr {max([top Xm2], [top Xf2]) + 3.0}]
foreach x [concat $trunk_vss $trunk_vcc $trunk_vdd] {
    track metal2 2.0 [list $x $y_low $x $y_high]
}
proc rail {y net {x1 {}} {x2 {}}} {
    global x_min x_max
    if {$x1 eq ""} { set x1 $x_min }
    if {$x2 eq ""} { set x2 $x_max }
    rect metal1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    foreach x [set ::trunk_$net] {
        if {$x > $x1 && $x < $x2} {
            via 1 2 [expr {$x - 0.5}] $y
            via 1 2 [expr {$x + 0.5}] $y
        }
    }
}
rail [py Xin vss] vss
rail [py Xin vcc] vcc
rail [py Xs1 vss] vss
rail [py Xs1 vcc] vcc
rail [py Xf1 vcc] vcc [left Xf1]
rail [py Xbi vss] vss
rail [py Xbi vcc] vcc
rail [py Xs2 vss] vss
rail [py Xs2 vcc] vcc
rail [py Xf2 vcc] vcc $x_min [right Xf2]
rail [py Xci vcc] vcc $x_min [right Xci]
rail [py Xcq vcc] vcc [left Xcq]
rail [py Xcf vcc] vcc [left Xcf]
rail $tap_vdd_y vdd [expr {[lindex $trunk_vdd 0] - 1.0}] $tap_left
rail $tap_vdd_y vdd $tap_right [expr {[lindex $trunk_vdd 1] + 1.0}]

# the two vdd trunks joined under the cell
set join_y [expr {$y_low + 0.6}]
foreach x $trunk_vdd {
    via 2 3 $x $join_y
}
m3 [concat [lindex $trunk_vdd 0] $join_y [lindex $trunk_vdd 1] $join_y]

# vdd of the converters on Metal2 out to the inner trunks
foreach {name x} [list Xci [lindex $trunk_vdd 0] Xcq [lindex $trunk_vdd 1] Xcf [lindex $trunk_vdd 1]] {
    lassign [pin $name vdd] px py
    track metal2 0.6 [list $px $py $x $py]
}

# Outputs out to the cell's sides on Metal3: clk_i and tap_i left, clk_q, the open tap of
# Q and fb right
set tap_y [expr {$y2 + 4.3}]
foreach {x edge} [list $clk_i_x $x_min $clk_q_x $x_max] {
    via 2 3 $x $clk_y
    m3 [list $x $clk_y $edge $clk_y]
}
foreach {x edge} [list $tap_i_x $x_min $tap_q_x $x_max] {
    via 1 3 $x $tap_y
    m3 [list $x $tap_y $edge $tap_y]
}
lassign [pin Xcf y] x fb_y
set fb_x [expr {[right Xcf] + 1.0}]
track metal2 0.3 [list $x $fb_y $fb_x $fb_y]
via 2 3 $fb_x $fb_y
m3 [list $fb_x $fb_y $x_max $fb_y]

# ib_cml and ib_conv trunks down to the bottom edge
m4 $ib_x $ib_bottom $y_low
lassign [pin Xbias ib_conv] x y
m4 $ibc_x $y $y_low

# ports in the schematic's order
label_port vcc metal2 [lindex $trunk_vcc 0] $y_low
label_port vdd metal2 [lindex $trunk_vdd 0] $y_low
label_port vss metal2 [lindex $trunk_vss 0] $y_low
label_port ib_cml metal4 $ib_x $y_low
label_port ib_conv metal4 $ibc_x $y_low
foreach {name port} {inp a inn an} {
    lassign [pin Xin $port] x y
    track metal2 0.3 [list $x $y $x $y_low]
    label_port $name metal2 $x $y_low
}
label_port clk_i metal3 [expr {$x_min + 0.2}] $clk_y
label_port clk_q metal3 [expr {$x_max - 0.2}] $clk_y
label_port fb metal3 [expr {$x_max - 0.2}] $fb_y
label_port tap_i metal3 [expr {$x_min + 0.2}] $tap_y

save_top nbc_div4
quit -noprompt
