# Leaf with a long port list lost its last ports

nbc_dco_logic had 34 ports. xschem wraps the subcircuit line of its netlist, and the continuation
line comes out as "*+ ...", which the netlist step does not uncomment, so ngspice saw too many
nodes on the instance. The cell was split into nbc_dco_bandbuf and nbc_dco_finebuf, whose port
lines fit on one line. The netlist step would also need to uncomment the continuation for any
longer cell.
