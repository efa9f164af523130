# Device, pin and wiring procs for the drawn nbc cells, in um, sourced by each cell script

units microns
snap internal

set build_dir [file normalize [expr {[info exists ::env(LAYOUT_BUILD)] ? $::env(LAYOUT_BUILD) : "build/layout"}]]

# npn13G2 cells and their pin table, written by layout/npn_cells.py.
# Magic's own npn generator writes GDS that the kit's deck refuses, so the kit's cells are
# read as they are: "gds readonly" keeps their layers unchanged in the GDS that Magic writes.
gds readonly true
gds read $build_dir/kit/npn13G2.gds
source $build_dir/kit/npn13G2_pins.tcl

# instance name -> {cell x y orient}
array set placed {}

proc start_cell {name} {
    set ::top_cell $name
    load $name -silent
    select top cell
    delete
    # writeall complains about the startup cell
    cellname delete (UNNAMED)
}

proc place {name cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    set ::placed($name) [list $cell $x $y $orient]
    return $name
}

# Kit devices

proc npn {name nx x y {orient 0}} {
    place $name npn13G2_nx$nx $x $y $orient
}

proc mos {name type x y w l {ng 1} {orient 0}} {
    # One bottom gate contact would sit beside the source and drain strips, so the gate
    # is reached from the top only. Vias are left to the cell script.
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf $ng \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 guard 0]
    place $name $cell $x $y $orient
}

proc rppd {name x y w l {orient 0}} {
    # "bar 0" gives rows of square contacts as in the netlists' b=0 (CntB.h1 refuses bars)
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l m 1 nx 1 bar 0 guard 0]
    place $name $cell $x $y $orient
}

proc cmim {name x y w l} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]
    place $name $cell $x $y
}

# Pin centre in the top cell. npn pins come from the kit's labels, the others from the
# generator's port labels.

proc pin {name pin} {
    lassign $::placed($name) cell x y orient
    if {[info exists ::npn_pin($cell,$pin)]} {
        lassign $::npn_pin($cell,$pin) px py
    } else {
        load $cell
        # a box left from the other cell keeps findlabel from moving it
        box values 0 0 0 0
        findlabel $pin
        lassign [box values] px py
        load $::top_cell
    }
    switch -- $orient {
        0   { set at [list [expr {$x + $px}] [expr {$y + $py}]] }
        h   { set at [list [expr {$x - $px}] [expr {$y + $py}]] }
        v   { set at [list [expr {$x + $px}] [expr {$y - $py}]] }
        180 { set at [list [expr {$x - $px}] [expr {$y - $py}]] }
        default { error "pin: orientation $orient of $name is not handled" }
    }
    return [lmap value $at {on_grid $value}]
}

# nearest point of Magic's 5 nm grid
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Shapes

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A path through points {x y x y ...}, each leg horizontal or vertical and extended by
# half the width at its ends, so legs join with square corners.
proc track {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 1] break
    foreach {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {
            error "track: leg ($x1 $y1) to ($x2 $y2) is not straight"
        }
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        set x1 $x2
        set y1 $y2
    }
}

# Via stack between metal levels (1 is Metal1, 5 Metal5, 6 TopMetal1), one cut a level.
# Pads are large enough for the minimum areas (M2.d to M5.d) and TopMetal1's width.
proc via {from to x y} {
    set cut {0 {} 1 via1 2 via2 3 via3 4 via4 5 via5}
    for {set level $from} {$level < $to} {incr level} {
        if {$level < 5} {
            rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect metal[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect [dict get $cut $level] [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
            rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        }
    }
}

# Substrate tie: contacts in the box, pSD 0.07 around, Metal1 over it
proc ptap {x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    sg13g2::subconn_draw
}

# Well tie: contacts in the box, nSD and NWell around. The kit deck wants NWell with an
# ntap at least 1 um wide (NBL.a), so make the box that wide.
proc ntap {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.31}] [expr {$y1 - 0.31}] [expr {$x2 + 0.31}] [expr {$y2 + 0.31}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
}

# Port label on metal in the top cell, numbered in the order of the calls
proc label_port {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

proc finish_cell {name} {
    select top cell
    puts "$name: [box width] x [box height] um"
    # writeall puts every cell in memory into the current folder
    set here [pwd]
    file mkdir $::build_dir
    cd $::build_dir
    writeall force
    gds write $name.gds
    cd $here
}
