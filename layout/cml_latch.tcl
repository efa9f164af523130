# CML latch of nbc_div4_latch and nbc_div4_latch2, halves mirrored about x = 0 over the tail

# Rows from the bottom: tail resistors, tail, clock pair, hold pair, track pair, loads. Each
# pair has its q side on the right. Long horizontal wires run on Metal3 in the channels under
# the pairs, the collector columns on Metal2 beside them, device stubs on Metal1.
proc cml_latch {name tail_nx tail_m load_l} {
    # Neighbouring npn13G2 share their substrate-tie ring, which sets the pair pitch of
    # 6.3 um and the row pitch of 6.21 um.
    set half 3.15
    set column [expr {$half + 1.4}]
    set edge 6.5
    set clock_y 20.71
    set hold_y 26.92
    set track_y 33.13
    # loads 0.94 um from the track pair's TRANS (npnG2.d1)
    set load_y [expr {$track_y + 4.25 + $load_l / 2.0}]

    # tail resistors, side by side on the axis
    set tail_r [list]
    for {set i 0} {$i < $tail_m} {incr i} {
        set x [expr {2.0 * $i - ($tail_m - 1)}]
        rppd r7_$i $x 6.0 1.0 9.37
        lappend tail_r r7_$i
    }

    # tail, emitters centred on the axis
    npn q7 $tail_nx [expr {-0.925 * ($tail_nx - 1)}] 14.5

    # pairs and loads, the q side the mirror image of the qn side
    npn  q5 1 -$half $clock_y
    npn  q6 1 $half $clock_y h
    npn  q3 1 -$half $hold_y
    npn  q4 1 $half $hold_y h
    npn  q1 1 -$half $track_y
    npn  q2 1 $half $track_y h
    rppd r2 -$half $load_y 1.0 $load_l
    rppd r1 $half $load_y 1.0 $load_l

    # rails
    lassign [pin r1 R1] x vcc_y
    set vcc_y [expr {$vcc_y + 0.7}]
    # The tie stops 0.26 um short of the edges, so the pSD of two abutted cells keeps its
    # 0.31 um space (pSD.b).
    ptap [expr {0.26 - $edge}] -0.15 [expr {$edge - 0.26}] 0.15
    rect metal1 -$edge -0.3 $edge 0.3
    rect metal1 -$edge [expr {$vcc_y - 0.3}] $edge [expr {$vcc_y + 0.3}]

    # nt: tail resistors up to the tail emitter
    foreach r $tail_r {
        lassign [pin $r R2] x y
        track metal1 0.3 [list $x $y $x 0]
    }
    lassign [pin [lindex $tail_r 0] R1] x1 top_y
    lassign [pin [lindex $tail_r end] R1] x2 top_y
    track metal2 0.3 [list $x1 $top_y $x2 $top_y]
    lassign [pin q7 E] x ey
    track metal2 0.3 [list -1.0 $ey -1.0 $top_y]

    # vb: down to the bottom edge on Metal3
    lassign [pin q7 B] x by
    set vb_y [expr {$by - 0.96}]
    track metal1 0.3 [list 0 $by 0 $vb_y]
    via 1 3 0 $vb_y
    track metal3 0.3 [list 0 $vb_y 0 -0.15]

    # et: clock pair emitters down to the tail collector
    lassign [pin q5 E] x et_y
    lassign [pin q7 C] x cy
    track metal2 0.4 [list -$half $et_y $half $et_y]
    via 1 2 0 $et_y
    track metal1 0.3 [list 0 $et_y 0 $cy]

    # e1 and e2: pair emitters down to the clock pair collectors
    lassign [pin q5 C] x c5_y
    foreach {pair_y x clock_x} [list $track_y -0.6 -$half $hold_y 0.6 $half] {
        track metal2 0.4 [list -$half $pair_y $half $pair_y]
        via 1 2 $x $pair_y
        track metal1 0.3 [list $x $pair_y $x $c5_y]
        track metal1 0.24 [list $x $c5_y $clock_x $c5_y]
    }

    # q and qn: loads down to the collectors, collectors out to the columns
    foreach {r q_upper q_lower side} {r2 q1 q3 -1 r1 q2 q4 1} {
        lassign [pin $r R1] x y
        track metal1 0.3 [list $x $y $x $vcc_y]
        lassign [pin $r R2] x y
        lassign [pin $q_upper C] cx cy
        track metal1 0.3 [list $x $y $x $cy]
        set column_x [expr {$side * $column}]
        foreach q [list $q_upper $q_lower] {
            lassign [pin $q C] cx cy
            track metal1 0.24 [list $cx $cy $column_x $cy]
            via 1 2 $column_x $cy
        }
    }

    # Hold pair bases across to the other column, both on to the right edge. The two wires
    # run 2.1 um apart because at 0.6 um they coupled q to qn with 1.6 fF.
    set q_y [expr {$hold_y - 4.0}]
    set qn_y [expr {$hold_y - 1.9}]
    lassign [pin q3 B] x y
    track metal1 0.3 [list $x $y $x $q_y]
    via 1 3 $x $q_y
    track metal3 0.3 [list $x $q_y [expr {$edge - 0.15}] $q_y]
    lassign [pin q4 B] x y
    track metal1 0.3 [list $x $y $x $qn_y]
    via 1 3 $x $qn_y
    track metal3 0.3 [list -$column $qn_y [expr {$edge - 0.15}] $qn_y]
    lassign [pin q2 C] x top_y
    track metal2 0.3 [list $column $top_y $column $q_y]
    via 2 3 $column $q_y
    track metal2 0.3 [list -$column $top_y -$column $qn_y]
    via 2 3 -$column $qn_y

    # Track and clock pair bases out to the left edge. Both wires of a pair start at the right
    # base, so the left input carries as much wire as the right one.
    set input_y [dict create]
    foreach {left right row_y} [list q1 q2 $track_y q5 q6 $clock_y] {
        foreach {q drop} [list $left 1.9 $right 4.0] {
            lassign [pin $q B] x y
            set wire_y [expr {$row_y - $drop}]
            track metal1 0.3 [list $x $y $x $wire_y]
            via 1 3 $x $wire_y
            track metal3 0.3 [list $half $wire_y [expr {0.15 - $edge}] $wire_y]
            dict set input_y $q $wire_y
        }
    }

    # ports in the schematic's order
    label_port vcc metal1 [expr {0.5 - $edge}] $vcc_y
    label_port vss metal1 [expr {0.5 - $edge}] 0
    label_port vb metal3 0 -0.15
    label_port ck metal3 [expr {0.15 - $edge}] [dict get $input_y q5]
    label_port ckn metal3 [expr {0.15 - $edge}] [dict get $input_y q6]
    label_port d metal3 [expr {0.15 - $edge}] [dict get $input_y q1]
    label_port dn metal3 [expr {0.15 - $edge}] [dict get $input_y q2]
    label_port q metal3 [expr {$edge - 0.15}] $q_y
    label_port qn metal3 [expr {$edge - 0.15}] $qn_y

    finish_cell $name
}
