# nbc_div4_load: MIM balance on I (left) and the dummy clock load on Q (right)
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_load

# The generator stops at 2 um, the kit's deck at 1.14 um (MIM.a), and 4 fF needs 1.58 um.
proc cmim_small {name x y w l} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l wmin 1.14 lmin 1.14]
    place $name $cell $x $y
}

# bottom plates on one line at y = 1.0
cmim_small c1 1.7 2.39 1.58 1.58
cmim_small c2 5.0 2.39 1.58 1.58
cmim c3 9.8 3.81 4.42 4.42
cmim c4 15.9 3.81 4.42 4.42

# vss rail, bottom plates down to it between the plates' leads
ptap 0.3 -0.15 18.4 0.15
rect metal1 0 -0.3 18.7 0.3
rect metal5 0.31 -0.41 18.39 1.2
foreach x {3.35 7.4 12.85 17.9} {
    via 1 5 $x 0
}

# i and in: top plates down to the bottom edge on Metal2
foreach name {c1 c2} {
    lassign [pin $name C1] x y
    track metal6 1.64 [list $x $y $x 4.48]
    via 2 6 $x 4.48
    track metal2 0.4 [list $x 4.48 $x -0.3]
}

# dq and dqn: out on Metal3 at the right edge, level with the buffer outputs in the top cell
foreach {name y} {c3 19.0 c4 18.2} {
    lassign [pin $name C1] x cy
    track metal6 1.64 [list $x $cy $x $y]
    via 3 6 $x $y
    track metal3 0.3 [list $x $y 18.7 $y]
}

# ports in the schematic's order
label_port vss metal1 0.5 0
label_port i metal2 1.7 -0.1
label_port in metal2 5.0 -0.1
label_port dq metal3 18.55 19.0
label_port dqn metal3 18.55 18.2

finish_cell nbc_div4_load
quit -noprompt
