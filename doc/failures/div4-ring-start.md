# Bench ring did not start

The first bench set `.ic` on one ring stage. The transient operating point then failed with a
time step too small, and the self-heating model reported a NaN. The `.ic` was there because a
noiseless ring can rest at its balanced operating point.

Fix: no `.ic`, and a 60 ps current kick of 1 mA into one ring output at 20 ps. The ring
starts from the kick and the divider has settled before the measurement starts at 3 ns.
