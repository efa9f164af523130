# Divider bench without an operating point at one code

At slow-passives-fast the divider bench (`--block div4`) retargeted its middle point to band 14
fine 129 and stopped there: "The temperature limiting function received NaN", then gmin
stepping, source stepping and the transient operating point all failed, no waveform was
written, and the bench gave no figure.

The circuit has an operating point there. The same deck as a plain `op` failed the same way, but
found its operating point at fine 128 and at fine 131, and at fine 129 with `gmin=1e-11`,
`gmin=1e-13`, `rshunt=1e12` or without KLU (build/cross/spf). The converters sat in their rest
state (y high) in every solution. It is the same fragility of Newton from the all-zero start as
in doc/failures/bias-operating-point-singular.md, which moves with small changes to the deck.

Fix: in bench/divider.py a point whose run writes no waveform because its operating point failed
now runs once more alone with `gmin=1e-11`, ten times ngspice's default, and its line in the log
says so. That conductance moves no node current by more than 10 pA a volt. A point that still
finds none fails the bench, as before. With this the crossing gave a figure (see the datasheet,
Crossings).
