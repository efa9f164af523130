# nbc_div4, CML divide-by-four

nbc_div4 takes one differential ring stage of the DCO and makes the I and Q clocks at DCO/2 and
the feedback clock at DCO/4, all as 1.2 V CMOS. Everything up to the converters is npn13G2
current-mode logic on rppd loads from the 2.5 V supply, with 0.3 V single-ended swing.

## Ports

| Port | Direction | Description |
|---|---|---|
| vcc | supply | 2.5 V, CML and converter followers |
| vdd | supply | 1.2 V, converter CMOS stages |
| vss | supply | ground |
| ib_cml | in | 100 uA sourced from vcc, constant-gm; terminated in an npn13G2 diode with 2.5 kohm rppd degeneration (node near 1.0 V) |
| ib_conv | in | 100 uA sourced from vcc; terminated in a 4/1 lv NMOS diode (two 2/1 um fingers) |
| inp, inn | in | ring stage output, common mode vcc minus 0.2 to 0.4 V, 0.3 to 0.5 V single-ended |
| clk_i | out | DCO/2, CMOS |
| clk_q | out | DCO/2, CMOS, a quarter cycle after clk_i |
| fb | out | DCO/4, CMOS, for nbc_tspc78 |

## Design

The input buffer (`nbc_div4_cbuf`) is a CML pair on the ring outputs followed by emitter
followers. The pair accepts the ring's common-mode range because its emitters simply follow the
higher input, and the followers move the signal down by one Vbe to the clock level of the stacked
latches (about 1.4 to 1.7 V).

TFF1 is a master and a slave `nbc_div4_latch` (track pair and hold pair stacked on a clock pair,
0.3 mA, 1 kohm loads). The slave's inverted output goes back to the master through a CML buffer
(`nbc_div4_buf`), which delays the feedback and so prevents flash-through while both latches are
near their switching point. The master toggles on the rising clock and gives I, the slave follows
half a DCO period later and gives Q.

TFF2 is the same structure at 0.2 mA with 1.5 kohm loads (`nbc_div4_latch2`, `nbc_div4_buf2`),
clocked from I through a second `nbc_div4_cbuf`. An identical `nbc_div4_cbuf` hangs on Q as a
dummy so both phases see the same buffer input. The master output of TFF2 goes to the feedback
converter.

The feedback buffer on Q is always on, while the slave track pair that I drives is off when I
switches. Q therefore sees more load, which made Q 4.2 ps late at 1.6 GHz in the first schematic.
In the drawn divider the wiring of i and in is longer than that of q and qn (0.7 and 1.2 fF more)
and that difference balances it, so there is no balance capacitor. `nbc_div4_load` holds only
30 fF on each dummy follower, which stands for the clock input of TFF2.

Each converter (`nbc_div4_conv`) takes its inputs through npn followers on vcc, each loaded by
15.2 kohm of rppd (0.1 mA), and couples them onto the gates of an lv NMOS pair through 100 fF
of MIM. The gates are biased at 2/3 of vdd by a divider of three rppd units and 3.85 kohm to each
gate, so the pair sits near 0.8 V and no lv device needs more than vdd across it. No DC current
flows in the gate resistors, so the followers, their loads and the divider add no offset. The
time constant of the coupling, with the pair's gate, is 0.56 ns. After a start from rest it has
settled to 0.5 % by the bench's first measured I cycle, and the coupled square wave still holds
72 % of its swing at the end of a half period of I at 1.6 GHz and 28 % for fb at 0.5 GHz. The
pair (16/0.26 um) has a PMOS mirror load (12/0.26 um) and a 0.4 mA tail (16/1 um, 4:1 with the
4/1 diode of ib_conv), and is followed by three inverters. The first inverter has a 4/0.26 um PMOS
and a 2/0.13 um NMOS. A 0.2 mA tail and a 1/0.13 um NMOS there were too slow at -40 C in the slow
models, where the constant-gm ib_conv falls to about 74 uA (doc/failures/div4-converter-cold.md). The pair device on ga is 3 % wider
(16.5 um), about 3 mV of designed offset, because with balanced gates at DC the converter had no
rest state and the divider bench found no operating point at slow
(doc/failures/div4-conv-rest-state.md). y rests high. The first converter shifted its
inputs down by 0.76 V through rppd from MOS sinks, and the sinks' mismatch became tens of
millivolts of offset (doc/failures/div4-iq-skew-mismatch.md).

All tails are npn13G2 with `Nx` equal to the number of 100 uA units and the same rppd unit
(0.25 V) repeated with `m`, so the ratios to the ib_cml diode are exact. As the currents follow
1/R of rppd, the CML swing on rppd loads holds over corners.

| Block | Current from vcc |
|---|---|
| input buffer: pair and two followers | 0.3 + 2 x 0.2 mA |
| TFF1: two latches and feedback buffer | 3 x 0.3 mA |
| I buffer and Q dummy, each pair and two followers | 2 x 0.7 mA |
| TFF2 | 3 x 0.2 mA |
| converter followers | 6 x 0.1 mA |

## Testbench

`bench/div4.py` writes and runs the deck. nbc_div4 is driven by a three-stage differential npn13G2
ring on rsil loads (350 ohm, 1.7 mA tails) built in the bench, with 0.33 V single-ended swing at
a common mode of 2.2 V. The ring frequency is set by its MIM load per node (`--cload` in fF):
267 fF gives 3.2 GHz and 310 fF gives 2.8 GHz at tt. ib_cml and ib_conv come from a stand-in of
hv PMOS mirrors fed by an rppd resistor from vcc. This is not constant-gm, so its currents move
more over corners than nbc_bias will (93 uA at tt, about 76 uA at slow, 115 uA at fast).
clk_i and clk_q each drive an sg13g2_inv_4, fb drives 5 fF.

```
python3 bench/div4.py --corner tt --cload 310 267
python3 bench/div4.py --corner tt --cload 600 445 366 310 267 220 186 160 120
```

Each point prints one JSON line; with more than two points the unbroken range of correct division
around 3 GHz is printed as `f_low_ghz` and `f_high_ghz`. Division is correct when every period of
clk_i and clk_q is two ring periods and every period of fb is four, within 2%. The skew is clk_q
rising minus clk_i rising minus a quarter of the clk_i period. The feedback delay is the time from
the ring's rising differential crossing to the I toggle it clocks, plus the time from that I edge
to the rising edge of fb.

## Results

Schematic, with estimated wire loads, at tt unless stated. Decks are under `runs/div4/`. These
figures were made with the first converter (rppd level shift from MOS sinks) and the 4 fF
balance on I, and were not run again with the present converter.

| Figure | Value | Deck |
|---|---|---|
| clk_i, clk_q / fb at 2.796 GHz in | 1.398 GHz / 0.699 GHz | div4_tt_c310 |
| clk_i, clk_q / fb at 3.200 GHz in | 1.600 GHz / 0.800 GHz | div4_tt_c267 |
| I/Q skew at 1.6 GHz, mean / worst edge | -0.23 ps / -1.09 ps | div4_tt_c267 |
| Ring edge to fb rising at 3.2 GHz | 298 ps (39 ps to I, 259 ps I to fb) | div4_tt_c267 |
| Supply current from vcc | 3.84 mA (9.61 mW) | div4_tt_c267 |
| Supply current from vdd | 0.64 mA (0.77 mW) | div4_tt_c267 |
| Correct division, tt | 1.51 to 6.31 GHz, every point tested | div4_tt_c600 to div4_tt_c120 |

ib_cml and ib_conv add 0.19 mA from vcc through the bias. The I/Q skew is a noiseless nominal run.
It moves to -2 ps at 5 GHz because the balance is made of fixed capacitance.

| Corner | Correct division (every point tested) | Skew, worst edge, near 3.2 GHz | fb delay | vcc / vdd power |
|---|---|---|---|---|
| slow | 0.99 to 4.87 GHz, fails at 5.75 GHz | -1.98 ps at 3.32 GHz | 412 ps | 7.03 / 0.65 mW |
| fast | 1.47 to 7.80 GHz | 1.70 ps at 3.17 GHz | 220 ps | 12.80 / 0.94 mW |

The slow and fast figures come from `div4_slow_c*` and `div4_fast_c*`. They use the stand-in
bias, so their currents, power and delay are not yet those of nbc_bias.

The same nine points were run once at each crossing of the ranges (`--corner` takes the
crossing's name), still with the stand-in bias. The decks are under `runs/div4/div4_CROSSING_c*`,
and "near 3.2 GHz" is the 267 fF point.

| Crossing | Correct division (every point tested) | Skew near 3.2 GHz, mean / worst edge | Worst edge over the range | fb delay near 3.2 GHz | vcc / vdd power |
|---|---|---|---|---|---|
| slow-cold (ss, -40 C, wcs) | 1.50 to 4.95 GHz, clk_i and clk_q stop at 6.24 GHz | -2.26 / -2.78 ps at 3.18 GHz | -3.76 ps at 3.77 GHz | 391 ps | 7.41 / 0.62 mW |
| fast-hot-low (ff, 105 C, low supplies) | 1.57 to 6.59 GHz | -0.34 / -1.04 ps at 3.34 GHz | -2.31 ps at 6.59 GHz | 271 ps | 9.62 / 0.90 mW |
| slow-passives-fast (ss, 105 C, bcs) | 1.55 to 4.97 GHz, clk_i and clk_q stop at 6.20 GHz | 0.31 / 0.98 ps at 3.24 GHz | 1.29 ps at 2.45 GHz | 367 ps | 8.21 / 0.79 mW |
| fast-passives-slow (ff, -40 C, wcs) | 1.53 to 6.60 GHz | -0.22 / -1.27 ps at 3.28 GHz | -3.32 ps at 5.18 GHz | 252 ps | 10.81 / 0.98 mW |

At 6.2 GHz in the slow models, TFF1 still divides (the CML I toggles every two ring periods and fb
divides by four), but clk_i and clk_q no longer switch (clk_i stays between 1.10 and 1.17 V). The
duty cycle of clk_i grows with frequency in the slow models, to 0.62 at 4.95 GHz at slow-cold.

The stand-in's mirrors carry about 76, 97, 89 and 98 uA at these crossings (a third of its supply
current), while nbc_bias gives ib_cml of 73.8, 145.8, 145.6 and 73.9 uA there (runs/bias/
startup_CROSSING/). The constant-gm current is PTAT, so it moves more with temperature than the
stand-in does, and the hot crossings will run the divider at 1.5 to 1.6 times the stand-in's
current once it is fed from nbc_bias.

The largest HBT collector-emitter voltage over a run is 1.461 V at slow, 1.487 V at tt and
1.525 V at fast (feedback buffer of TFF2). The largest lv MOS terminal-pair voltage is 1.190 V at
slow, 1.255 V at tt and 1.318 V at fast. That last one is the drain of a converter output NMOS,
which is kicked above vdd before each falling edge. These values come from a flattened list of
every device in the netlist, measured over one bench run at each corner. The check script is not
part of the repository yet.

## Sign-off bench

The bench `divider` (`bench/divider.py`, a command bench in signoff/nostrobeclock.toml) drives
nbc_div4 and nbc_tspc78 from the DCO itself: nbc_dco with nbc_bias, set to a frequency by its band
and fine code lines, with the 15 fF route capacitors of nbc_top between ring and divider. Every
output carries its next stage. clk_i and clk_q drive nbc_drv into 150 fF, fb drives nbc_tspc78,
whose output drives the PFD's feedback buffer and multiplexer, and tap_i drives the clocks of the
PFD's two calibration flops. Those are the kit cells of nbc_pfd, joined as there, and they gave
the same edges as the whole nbc_pfd within 0.001 ps for 60 % of its CPU (tt, 3.1 GHz,
runs/divider/pfd_whole and pfd_inputs). The reference, calibration and dither lines are held low.

Each point is one transient from a kick of the ring. The TSPC counter starts by `.ic` in state
1100, where a runt on its clock while the divider leaves rest can only move it to 1110, a state of
both cycles. The mode line starts low and rises 16 ring periods in, between the counter's first
and second choice of mode, so the counter's first whole output period is counted at divide by 7
and its second at divide by 8. A run is judged over 77 ring periods, and a run that the ring's
frequency left short of them runs again longer.

Every count is in periods of the ring itself, read between its rising differential crossings.
A point divides correctly when, from the third ring period on, every rising-edge period of clk_i
and clk_q is 2 ring periods and of fb 4, the two periods of the TSPC output are 28 and then 32,
none of them is more than 0.25 ring period off (a miscount is at least 1), no output starts late
or stops before the end, and every period swings from below 20 % to above 80 % of vdd. The
measurement is `bench/divider_measure.py`, with its tests in tests/test_divider_measure.py and the
bench's own in tests/test_divider_bench.py.

The ring has its swing from its first period after the kick (0.220 V differential in its first
period at slow against 0.224 V settled), so the first three ring periods that are not judged are
the divider's own start from its operating point. Every period after them is judged, 21 of them
with `--block div4` and 74 in the divider bench.

At the middle point the bench also prints the power that nbc_div4 draws from each supply
(`div4_vcc_mw`, `div4_vdd_mw`). Both currents are read across 0.1 ohm sense resistors in the
divider's supply lines and averaged over whole fb periods of the judged window. A zero-volt source
in their place made ngspice take five times the Newton iterations. ib_cml and ib_conv are not
included, because nbc_bias sources them from the common vcc.

The points are 2.0, 3.1 and 4.4 GHz. Where the far point on one side fails while 3.1 GHz divides,
the bench also runs 2.3 or 3.9 GHz, just outside the specification's range, so that the figure
still tells whether the range holds 2.4 or 3.8 GHz. `f_low_ghz` and `f_high_ghz` are the lowest
and highest frequency of the unbroken run of correct points around 3 GHz. A target beyond the
DCO's reach at the corner runs at the DCO's slowest code (band 31, fine 0) or fastest code (band 0,
fine 255), and the log says that the divider was not tried beyond it. Band 0 is the bank with
every capacitor off and fine 255 the largest latch current, so no code of the ring goes faster.
At a crossing the DCO can run far from the estimate of the corner that the crossing starts
from, so a point whose ring falls more than 3 % short of its target (below it at 4.4 or 3.9 GHz,
above it at 2.0 or 2.3 GHz, either way at 3.1 GHz) runs once more at the code of the estimate
scaled by the frequency it showed. Its first run still counts in the range. A near point takes
the scale of the run nearest it in frequency. At fast-passives-slow, for example, the code set
for 4.4 GHz ran at 3.22 GHz, and the retargeted point is the DCO's fastest code at 4.46 GHz. At
the three corners every point lands within 3 % of its target or at an end code, so no point runs
twice there.

A faster ring of our own, such as the bench ring of `bench/div4.py`, would reach 4.4 GHz at slow,
but it is not the stage that drives the divider in the chip, and the DCO reaches beyond both ends
of the specification's range at every corner (3.83 GHz at slow and 2.18 GHz at fast), so the bench
keeps to the DCO.

Runs at 0 C and above integrate by Gear and colder ones (fast) by trapezoidal integration, with 30
steps a ring period and at most 12 ps a step. Gear reads the ring about 1 % slower than trapezoidal
integration, which reads it 0.2 % slower than at 50 steps a period, so the tt and slow frequencies
below read about 1 % low and the fast ones 0.2 % low. A point that stops on an HBT's self-heating
NaN runs again alone by the other method, then with 0.8 of its step (doc/failures/divider-bench-
hbt-nan.md). A point whose operating point fails runs again alone with gmin 1e-11 before that
(doc/failures/divider-bench-operating-point.md).

```
signoff sim signoff/nostrobeclock.toml divider --corner tt
python3 bench/divider.py --corner slow
python3 bench/divider.py --corner tt --block div4
```

Schematic, with estimated wire loads, from `signoff sim` at each corner (run folders
build/signoff/nostrobeclock.sim.divider/spec/divider/CORNER, kept as runs/divider/signoff_CORNER).
Every point divided correctly in both modes, so the figures are the same for divide by 7 and by 8.

| Corner | Points (GHz) | f_low_ghz | f_high_ghz | Largest miss | Integration | CPU |
|---|---|---|---|---|---|---|
| tt | 2.003, 3.095, 4.381 | 2.003 | 4.381 | 0.006 ring period | Gear | 1.83 CPU-minutes |
| slow | 2.029, 3.120, 3.832 (fastest code) | 2.029 | 3.832 | 0.089 ring period (clk_i) | Gear | 1.67 CPU-minutes |
| fast | 2.175 (slowest code), 3.118, 4.429 | 2.175 | 4.429 | 0.006 ring period | trapezoidal | 1.97 CPU-minutes |

CPU is the whole bench process with its ngspice runs, two at a time, at a machine load of 2 to 3.
The rows divider_low and divider_high are for the extracted divider and stay pending until it is
drawn.

With `--block div4` the same bench judges nbc_div4 alone (clk_i, clk_q and fb, 24 ring periods a
point, the TSPC a load at divide by 8). It takes nbc_div4 from signoff's netlist and the other
blocks from build/netlist, so it can serve a configuration of kind analog on the drawn divider
(figure div4.f_high_ghz). On the schematic at tt it gave 2.003 to 4.381 GHz in 0.70 CPU-minutes
(runs/divider/div4_tt).

## Extracted divider

With the divider drawn (doc/layout.md), signoff extracts nbc_div4 with capacitance only, and every
bench of signoff/nostrobeclock.toml and signoff/nbc_div4.toml runs that netlist. From `signoff sim`
of the benches `divider` (nostrobeclock, run folders build/signoff/divdcc-divider-CORNER/spec/
divider/CORNER) and `div4` (nbc_div4, build/signoff/divdcc-div4-CORNER/spec/div4/CORNER),
extracted layout with the AC-coupled converter and its 0.4 mA tails. Power is nbc_div4's own at
the middle point of the divider bench (3.09 to 3.11 GHz), and CPU is the whole `signoff sim`
process at a machine load of 8 to 10.

| Corner | divider f_low_ghz | divider f_high_ghz | div4 f_high_ghz | vcc / vdd power | divider CPU | div4 CPU |
|---|---|---|---|---|---|---|
| tt | 1.999 | 4.360 | 4.360 | 10.61 / 1.99 mW | 2.15 CPU-minutes | 0.83 CPU-minutes |
| slow | 2.024 | 3.815 | 3.812 | 10.37 / 1.64 mW | 2.22 CPU-minutes | 0.86 CPU-minutes |
| fast | 2.170 | 4.409 | 4.410 | 10.40 / 2.11 mW | 3.05 CPU-minutes | 0.79 CPU-minutes |

With 0.2 mA converter tails the same benches gave the same ranges within 1 MHz and 1.20 to
1.34 mW from vdd (build/signoff/final-divider and final-div4, before the change).

At slow the top point is the DCO's fastest code, so the range there is bounded by the DCO. The
first drawn divider stopped at 3.108 GHz at slow. At the DCO's fastest code every period of clk_i,
clk_q and fb was right, but clk_i gave its first judged rising edge 2.41 ring periods into the
window. The ring was not the cause, because it has its swing from its first period. The I
converter was: the gates of its NMOS pair sat at 0.51 V behind the level shift, the pair's tail
node at 38 mV, and its first stage swung only 0.22 to 0.82 V, so the first low pulse of clk_i after
the start was a runt (doc/failures/div4-converter-tail-slow.md). A shorter level shift on a
hand-changed copy of the extracted netlist gave 3.815 and 3.812 GHz (doc/attempts/divider_high-1.md
and divides-1.md). The AC-coupled converter, which biases the pair at 2/3 of vdd at every corner,
took its place, and the range at slow now ends at the DCO's fastest code. The first converter had
drawn 0.41 to 0.94 mW from vdd, the AC-coupled one 1.20 to 1.34 mW, for its gate bias dividers.

The extracted divider alone was also run at the four crossings with nbc_bias (`python3
bench/divider.py --block div4 --corner CROSSING` with SIGNOFF_NETLIST set to a list of the
schematic blocks and the extracted nbc_div4, run folders build/crossings/div4-CROSSING), with the
0.4 mA converter tails. The power is at the middle point.

| Crossing | Points (GHz) | f_low_ghz | f_high_ghz | vcc / vdd power | CPU |
|---|---|---|---|---|---|
| slow-cold | 2.012, 3.158, 3.956 (fastest code) | 2.012 | 3.956 | 7.30 / 1.48 mW | 0.85 CPU-minutes |
| fast-hot-low | 2.183 (slowest code), 3.117, 4.368 | 2.183 | 4.368 | 13.60 / 2.11 mW | 0.65 CPU-minutes |
| slow-passives-fast | 2.062 (slowest code), 2.805, 3.225, 3.840, 4.139 right; 5.020 (fastest code) fails | 2.062 | 4.139 | 12.61 / 1.80 mW | 1.63 CPU-minutes |
| fast-passives-slow | 1.514 (slowest code), 2.211, 3.177, 3.221, 4.459 (fastest code) | 1.514 | 4.459 | 8.58 / 1.84 mW | 1.88 CPU-minutes |

With the 0.2 mA tails the slow-cold crossing gave clk_i and clk_q no edges at 3.905 and 3.956 GHz,
and runs at points between put the highest right one at 3.369 GHz. The converter's first stage was
too slow at -40 C, where the constant-gm ib_conv is about 74 uA (doc/failures/div4-converter-
cold.md). At slow-passives-fast the DCO's fastest code runs at 5.020 GHz, above the 4.4 GHz that
the bench is built to reach, and clk_i and clk_q give no edges there while fb divides. The range
between 4.139 and 5.020 GHz was not run. The middle point there (band 14, fine 129) finds no
operating point from rest with ngspice's default gmin, with either converter, and runs again with
gmin 1e-11 (doc/failures/divider-bench-operating-point.md).

## Planted fault

The fault `div4_latch_starved` of signoff/nbc_div4.toml (tests/faults/div4_latch_starved.patch)
draws the TFF1 latch with one tail resistor in place of three and with 4.4 kohm loads in place of
1 kohm, in the schematic and the layout, which stay DRC clean and match in LVS. It must fail the
row divides of the div4 bench, the shortest bench of the divider, which costs about 3 CPU-minutes
at the three corners against about 10 for the divider bench. `signoff run signoff/nbc_div4.toml
--only faults` caught it (build/signoff/nbc_div4/faults/div4_latch_starved, extracted layout of
the patched copy, with the 0.4 mA converter tails, 4.7 CPU-minutes for both faults):

| Corner | Points | f_high_ghz |
|---|---|---|
| tt | 3.087 GHz right; 3.917 and 4.360 GHz divide by 6 | 3.087 |
| slow | 3.107 and 3.811 GHz divide by 6 | none printed |
| fast | 3.899 GHz right (clk_q worst +0.198 ring period); 4.410 GHz divides by 6 | 3.899 |

With the 0.2 mA tails clk_q had started late at 3.899 GHz at fast, so the fault failed there as
well. It is still caught at tt and slow.

The load length was chosen between 14.4 um, with which fast still divided at 3.902 GHz in the
divider bench, and 17.0 um, with which the tt middle point failed.

## Calibration tap

The trim reads a whole I period with the TDC, so a 1.2 V copy of I runs from the I converter to
nbc_pfd (tap_i, two inverters small against the driver's input). Q carries an identical tap with
the same wire, left open at its end, so clk_i and clk_q see one load. A gate and 10 fF of wire on
one output alone would delay I by about 3.5 ps, more than half the 6 ps skew limit.

## I/Q skew

The skew rows are judged by `bench/iq_skew.py`, the command bench `iq_skew` of
signoff/nostrobeclock.toml. Under signoff, nbc_div4 is the netlist that signoff extracts from
build/layout/nbc_div4.gds. It is clocked by nbc_dco with nbc_bias, with 15 fF of route on each
ring output as in nbc_top. i_cmos and q_cmos (the ports clk_i and clk_q) each drive an nbc_drv
with 150 fF, fb drives nbc_tspc78 in mode 32, and tap_i carries 10 fF of route and 6 fF for the
clock pins of the PFD's two calibration flops. The Q tap's dummy is inside the cell.

The bench first finds the band and fine code for 3.2 GHz. It runs the ring once at the code that
the DCO's tuning estimate gives, scales the estimate to the frequency found there, and takes the
band and code of the scaled estimate. The skew run must then put the ring within 1 % of 3.2 GHz,
or it is run once more with the code corrected from its own frequency. The skew is the clk_q
rising edge less the nearest clk_i rising edge less a quarter of the mean I period, at vdd/2,
averaged over 8 I cycles after 4 settling ones (bench/quadrature.py). It is positive when Q is
late. Each mismatch sample searches its own ring, because its search and skew decks share one
circuit text and so draw the same devices. Every deck starts from the nominal operating point at
its band and code by .nodeset, because some samples find none from zero
(doc/failures/iq-skew-mismatch-operating-point.md). A deck that still fails from those nodes runs
once more from zero, which sample 6 of the present divider needed.

The bench also reads the skew at the CML outputs i and q of TFF1, from their differential
crossings, and logs it, so that a sample's skew splits into the latches' part and the
converters' part.

With the first converter the skew alternated by 0.7 ps between odd and even I cycles, and with
the AC-coupled one it alternates by 1.7 ps at tt and 3.2 ps at slow, at the rate at which TFF2
toggles. It has settled from the third I cycle on, and the mean is taken over an even count.
The first converter's long runs at tt read -5.081 ps at 50 steps a DCO cycle and -5.084 ps at 200
(runs/iq_skew/long_tt_50, long_tt_200, an earlier state of the bench with the same window). The
PFD flops drawn as sg13g2_dfrbpq_1 in place of their 6 fF moved the skew by less than 0.001 ps
(runs/iq_skew/flops_tt).

### Results

Extracted layout, `signoff sim signoff/nostrobeclock.toml iq_skew --corner CORNER --samples 0
--out build/signoff/divdcc-iq-CORNER` (run folders build/signoff/divdcc-iq-CORNER/spec/iq_skew/
CORNER), with the 0.4 mA converter tails. The CPU includes the nominal operating points and the
search, at a machine load of 9 to 10.

| Corner | Skew at clk_i, clk_q | Skew at i, q (CML) | Added by the converters | Band, fine | Ring | CPU of the run |
|---|---|---|---|---|---|---|
| tt | +2.65 ps | -0.45 ps | +3.11 ps | 10, 132 | 3.1993 GHz | 19.7 s |
| slow | +0.27 ps | -0.37 ps | +0.65 ps | 3, 128 | 3.2059 GHz | 37.7 s |
| fast | +2.24 ps | -0.40 ps | +2.64 ps | 18, 125 | 3.1973 GHz | 23.8 s |

With the 0.2 mA tails the same runs read +0.38, -1.31 and +0.80 ps (build/signoff/iqbal-final-
CORNER), with the same CML parts, so the converters' part moved by about +2 ps at tt and fast
and +1.6 ps at slow. The wiring balance of i and q in the drawing was found with the 0.2 mA tails
and was not tuned again. The row stays met with less margin. The first drawn divider read -5.09,
-8.98 and -4.17 ps (build/signoff/iq_skew_nominal), with the first converter and the 4 fF
balance on I. Each step is in doc/attempts/iq_skew_nominal-1.md and -2.md.

Mismatch, 30 samples at tt from `signoff sim signoff/nostrobeclock.toml iq_skew --corner tt
--out build/signoff/divdcc-iq-tt` (extracted layout with the 0.4 mA converter tails, run folders
build/signoff/divdcc-iq-tt/spec/iq_skew/tt_sample_1 to tt_sample_30):

| Figure | At clk_i, clk_q | At i, q (CML) | Converters (difference) |
|---|---|---|---|
| Mean | +1.74 ps | -0.60 ps | +2.34 ps |
| Sigma | 5.41 ps | 4.33 ps | 3.17 ps |
| Least | -11.22 ps (sample 6) | -8.82 ps (sample 6) | -3.57 ps (sample 4) |
| Greatest | +11.35 ps (sample 15) | +8.73 ps (sample 30) | +7.45 ps (sample 3) |
| Mean less and plus 3 sigma | -14.50 and +17.98 ps, missed | -13.57 and +12.38 ps | -7.18 and +11.86 ps |

The CML and converter parts are uncorrelated (0.02). At the driver outputs the samples read a
mean of +1.93 ps and a sigma of 7.16 ps. The rings of the skew runs lay at 3.198 to 3.217 GHz.
The 30 runs took 905 s (15.5 CPU-minutes for the whole `signoff sim` process), 19 to 95 s a run, at a
machine load of 8 to 10. Sample 2 ran its search again from zero (see above).

With the 0.2 mA tails, 30 samples had given a sigma of 6.86 ps (CML 4.42 ps, converters 4.26
ps), -19.76 and +21.41 ps at 3 sigma (build/signoff/iqbal-mc5, on another extraction, so other
draws). The faster converter took a quarter off its part. The first drawn divider had given a
sigma of 13.60 ps and -47.98 ps at 3 sigma (build/signoff/iq_skew_samples).

| Sample | Skew (ps) | CML (ps) | Sample | Skew (ps) | CML (ps) | Sample | Skew (ps) | CML (ps) |
|---|---|---|---|---|---|---|---|---|
| 1 | +2.56 | -0.66 | 11 | +5.29 | +0.39 | 21 | +7.02 | +0.54 |
| 2 | +10.93 | +8.34 | 12 | +7.46 | +0.68 | 22 | +1.39 | +1.88 |
| 3 | +3.35 | -4.10 | 13 | +6.51 | +4.64 | 23 | +1.31 | -2.14 |
| 4 | -0.87 | +2.70 | 14 | -10.74 | -8.06 | 24 | +5.90 | +2.47 |
| 5 | +2.21 | +0.12 | 15 | +11.35 | +4.00 | 25 | +6.54 | -0.71 |
| 6 | -11.22 | -8.82 | 16 | +0.66 | -1.99 | 26 | +1.67 | -0.49 |
| 7 | -0.47 | -5.37 | 17 | +0.91 | -1.96 | 27 | +4.81 | +4.69 |
| 8 | +0.66 | -3.17 | 18 | -1.77 | -6.46 | 28 | +4.34 | +3.68 |
| 9 | -4.59 | -2.16 | 19 | -3.82 | -4.71 | 29 | +2.14 | -1.89 |
| 10 | -4.43 | -4.33 | 20 | -3.74 | -3.72 | 30 | +6.89 | +8.73 |

```
skew at clk_i, clk_q, 30 samples
-12 to  -9 ps  ##
 -9 to  -6 ps
 -6 to  -3 ps  ####
 -3 to   0 ps  ###
  0 to  +3 ps  #########
 +3 to  +6 ps  #####
 +6 to  +9 ps  #####
 +9 to +12 ps  ##
```

The sample draws follow the order of the devices in the netlist, and a change of the drawn
converter changes the order that the extraction gives them, so each layout draws other samples
for the converters. The same converter read a converters' sigma of 4.21, 3.91 and 4.26 ps on
three layouts (build/signoff/iqbal-mc2, -mc3, -mc5) and a CML sigma of 3.54, 4.18 and 4.42 ps,
which is the sampling error of 30 samples.

The iq_skew row is missed, and not within reach of the divider's converters: the CML outputs
alone spread by 3.5 to 4.4 ps, so 10.6 to 13.3 ps at 3 sigma. An offset ahead of TFF1 changes the
duty cycle of the clock that it divides, and the master toggles on one clock edge and the slave
on the other, so it goes straight into the skew. Attempts 1 to 3 (doc/attempts/iq_skew-1.md to
-3.md) worked on the converters. Attempt 4 added a duty-cycle loop around the input buffer and
one in each I and Q converter to a copy of the extracted netlist, not drawn, and brought the
sigma of the same draws from 5.41 to 3.80 ps (-10.10 and +12.72 ps at 3 sigma), still missed. The
buffer loop takes about 20 ns to settle after the ring starts, longer than the bench's window,
and eight samples run to 30 ns still kept CML parts of 4 to 5 ps (doc/attempts/iq_skew-4.md).

### Sensitivity

`bench/iq_sensitivity.py` takes the skew deck of a nominal run and reruns it with one device (all
fingers of it) offset: a source in series with the gate of a MOS or the base of an npn13G2, or an
rppd longer by 1 %, each way. The slope times the device's spread from the kit's mismatch
parameters is its share of the skew's sigma. The spreads are 3.9 mV um over the square root of
the area for lv NMOS thresholds and 2.2 mV um for lv PMOS, 10 % of area (2.6 mV of Vbe) for
every npn13G2 whatever its Nx, and 1.5 % um of sheet with 0.01 um^1.5 of width and length for
rppd (0.79 % for 0.5 by 14.46 um, which a 60-instance run of the kit's mismatch models confirmed,
runs/iqbal/kitmm). The mobility spread of the MOS is left out, since its share of a current is
an eighth of the threshold's or less here. The Q converter's devices give the same slopes with
the other sign, so the two converters give the square root of twice the sum of squares.

```
python3 bench/iq_sensitivity.py build/signoff/iqbal-conv3-tt/spec/iq_skew/tt runs/iqbal/groups_new.json --out runs/iqbal/sens_conv3_tt
```

Shares of the skew's sigma at tt, in ps, from runs/iqbal/sens_old_tt (first converter, on the
first drawn divider), runs/iqbal/sens_conv3_tt (present converter, before the 3 % offset of M4) and runs/iqbal/sens_cml_tt
(latches and buffers, on the first drawn divider). The slope is per mV of threshold or Vbe offset,
or per % of resistance. Extracted layout.

| Device of the I converter | First: size | slope | share | Present: size | slope | share |
|---|---|---|---|---|---|---|
| Q1, Q2 followers | npn Nx=1 | 0.43, 0.29 /mV | 1.11, 0.76 | npn Nx=1 | 0.007 /mV | 0.02, 0.02 |
| R1, R2 shift (first) or follower load (present) | 7.6 kohm | 3.45, 2.37 /% | 2.66, 1.84 | 15.2 kohm | 0.06 /% | 0.04, 0.04 |
| M1, M2 shift sinks (first) or R5, R6 gate bias (present) | 4/0.5 | 2.43, 1.71 /mV | 6.71, 4.71 | 3.85 kohm | 0.05, 0.06 /% | 0.05, 0.07 |
| M4, M3 pair | 4/0.13 | 0.51, 0.35 /mV | 2.78, 1.91 | 16/0.26 | 0.79, 0.84 /mV | 1.52, 1.60 |
| M5 tail | 8/0.5 | 0.30 /mV | 0.59 | 16/1 | 0.81 /mV | 0.79 |
| M6, M7 mirror | 3/0.13 | 0.24, 0.28 /mV | 0.84, 0.99 | 12/0.26 | 0.75, 0.86 /mV | 0.94, 1.07 |
| M9 first inverter PMOS | 2/0.13 | 0.12 /mV | 0.54 | 4/0.26 | 0.29 /mV | 0.63 |
| M10 second inverter NMOS | 0.5/0.13 | 0.11 /mV | 1.64 | 1/0.26 | 0.09 /mV | 0.69 |
| M8, M13 (others below 0.02) | | | 0.09, 0.20 | | | 0.30, 0.19 |
| One converter, square root of the sum of squares | | | 9.8 | | | 2.9 |
| Two converters | | | 13.8 | | | 4.1 |

| Latch or buffer devices (first drawn divider) | slope | share |
|---|---|---|
| input buffer pair Q1, Q2 | 0.60 /mV | 1.55 each |
| input buffer followers Q4, Q5 | 0.20 /mV | 0.50 each |
| input buffer loads | 0.19 /% | 0.19 each |
| master and slave clock pairs Q5, Q6 | 0.10 /mV | 0.25 each |
| master load on i, slave load on q | 0.63, 0.56 /% | 0.62, 0.56 |
| master load on in, slave load on qn | 0.26, 0.25 /% | 0.26, 0.25 |
| track and hold pairs, feedback buffer pair | 0.015 /mV or less | 0.04 or less |
| All listed, square root of the sum of squares | | 2.5 |

The first converter's 13.8 ps is the 13.60 ps of its 30 samples. Its level shift turned a sink's
current error into an offset of 0.76 V times that error, and a millivolt of sink threshold was 5 mV
at the pair. With the AC coupling the followers, their loads and the gate bias have no share
left, and what remains is the pair, mirror and tail. Their slopes are higher than before because
the larger pair loads the coupling capacitor (100 fF against about 45 fF of gate and wiring) and
because the delay of the slower amplifier follows its tail current, but their spreads are smaller.
The present converter's 4.1 ps for two agrees with the converters' parts of the 30-sample runs
(3.91 to 4.26 ps). The latches gain nothing from larger HBTs, since the kit spreads every
npn13G2 by 10 % of area at any Nx, and the input buffer's pair sets the duty cycle of the clock
that TFF1 divides. The listed CML devices give 2.5 ps against the 3.5 to 4.4 ps that the samples
show at i and q, so about 3 ps comes from devices that were not perturbed, the ring's among them.

### Converter operating point and power

From the nominal operating points of the extracted divider with the 0.4 mA tails
(build/signoff/divdcc-iqnom-tt and divdcc-iq-CORNER, the state_*.ic files of the skew runs):

| Corner | ib_conv | Gates (vg) | Tail node ts | Mirror node da |
|---|---|---|---|---|
| tt | 0.647 V | 0.800 V | 0.274 V | 0.478 V |
| slow | 0.772 V | 0.760 V | 0.224 V | 0.407 V |
| fast | 0.550 V | 0.840 V | 0.343 V | 0.595 V |

With the 0.2 mA tails the tail node sat at 0.324, 0.265 and 0.388 V and da at 0.593, 0.500 and
0.702 V (build/signoff/iqbal-conv3-CORNER). At slow the tail's drain now sits 0.55 V below its
gate, so the tail may be near the edge of saturation there, and the pair has 0.18 V from drain to
source. The follower output fa (1.560 V at tt) and its 0.1 mA are unchanged. At tt one converter
draws 0.21 mA from vcc (0.51 mW) and, at rest, 0.45 mA from vdd (the 0.4 mA tail and 53 uA of
gate bias divider, 0.54 mW), so 1.05 mW before its inverters switch. These are operating-point
estimates, and the switching current of the inverters is not in them. The div4 bench reads the
whole block at 1.99 mW from vdd at tt with switching, against 1.28 mW with the 0.2 mA tails.
