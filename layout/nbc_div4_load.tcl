# nbc_div4_load: the dummy clock load on Q, drawn where the I balance once was
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_load

# bottom plates on one line at y = 1.0
cmim c3 9.8 3.81 4.42 4.42
cmim c4 15.9 3.81 4.42 4.42

# vss rail, bottom plates down to it between the plates' leads
ptap 0.3 -0.15 18.4 0.15
rect metal1 0 -0.3 18.7 0.3
rect metal5 0.31 -0.41 18.39 1.2
foreach x {7.4 12.85 17.9} {
    via 1 5 $x 0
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
label_port dq metal3 18.55 19.0
label_port dqn metal3 18.55 18.2

finish_cell nbc_div4_load
quit -noprompt
