# iq_skew, attempt 4

Change: two duty-cycle loops, tried on the extracted divider with the devices added by hand to
its netlist (build/cross/dcc/make_dcc.py writes the copy), not drawn.

- Ahead of TFF1, the input buffer's outputs ck1 and ck1n are each filtered by 100 kohm of rppd
  and 1.5 pF of MIM (150 ns), far below the 1.6 GHz of I. An hv NMOS sense pair (20/2 um, 12 uA
  tail mirrored from ib_conv, 79 kohm loads to vcc) amplifies their difference about 27 times,
  and an hv NMOS correction pair (10/0.5 um, 26 kohm tail to vss, about 40 uA) draws the
  correcting current from the buffer's collector loads. The loop gain is about 16. The sense
  pair is MOS on purpose, because the kit spreads every npn13G2 by 10 % of area whatever its
  size, so an npn sensor would add as much offset as it removes.
- In each of the I and Q converters, the gate bias of ga is taken half from vg and half from yb,
  and that of gan half from vg and half from y, each through 50 kohm with 450 fF to vss (about
  11 ns). A converter whose y is high for longer than half a period lowers ga against gan, which
  shortens it. vg is raised to 1.0 V (R9 four units long) so that the gates stay near 0.8 V.
  The loop gain is about 3.

Both loops also settle at the operating point, where the ring stands still and the converter's
inverters rest at their threshold. In a nominal run that is near their final state, and the
designed offset of M4 is cancelled there by the loop (15 mV between vga and vgb at the operating
point, tt). In a mismatch sample it is not, as shown below.

Figure: 3 sigma -10.10 ps and +12.72 ps against ±6 ps (30 samples at tt: mean +1.31 ps, sigma
3.80 ps, samples -5.70 to +8.62 ps). At the CML outputs the samples read a sigma of 2.89 ps and
the converters' part 2.35 ps. The same extraction without the loops gave sigma 5.41 ps (CML
4.33, converters 3.17 ps, -14.50 and +17.98 ps at 3 sigma, build/signoff/divdcc-iq-tt). The loops'
devices come last in the netlist, so both runs draw the same samples for the divider's own
devices, and the pairs of figures correlate (0.49 for the CML part, 0.71 for the converters').
A line fitted through the pairs passes 33 % of the CML part and 52 % of the converters' part,
and leaves 2.56 and 1.69 ps of sigma that the pairs do not explain. Pre-layout (extracted divider plus hand-added devices), `signoff sim
build/scratch-dcc.toml iq_skew --corner tt --samples 30 --out build/signoff/divdcc-trial-mc`,
a scratch configuration under build/ that takes the same bench with the trial netlist, 16.9 CPU-minutes for
the 30 at a machine load of 8 to 10. Nominal skew +0.81 ps at tt.

The loops do what they were built for. bench/iq_sensitivity.py on the nominal runs at tt
(build/cross/dcc/sens_mend without the loops, sens_trial with them, 2.4 and 2.3 CPU-minutes)
gives these slopes of the skew at clk_i and clk_q:

| Device | Without the loops | With the loops |
|---|---|---|
| input buffer pair Q1 | -0.602 ps/mV | -0.039 ps/mV |
| input buffer follower Q4 | -0.179 ps/mV | -0.068 ps/mV |
| I converter pair M4 | -0.744 ps/mV | -0.224 ps/mV |
| I converter mirror M7 | +0.504 ps/mV | +0.100 ps/mV |
| I converter first inverter PMOS M9 | -0.221 ps/mV | -0.127 ps/mV |

So the buffer pair's share falls from 1.56 to 0.10 ps and the converter pair's from 1.40 to
0.42 ps, while the samples' sigma falls only from 5.41 to 3.80 ps. Devices after the buffer loop
keep their shares with the loops in place (build/cross/dcc/sens2_trial): the master load on i
0.54 ps, the slave load on q 0.80 ps, the master clock pair 0.26 ps, the two latch tails 0.19 and
0.22 ps and the Q converter pair 0.40 ps. The loops' own devices add little: the hv sense pair 0.15 ps
a device (1.1 mV of spread, the kit's 7 mV um for hv NMOS, now a rule of the sensitivity tool)
and the correction pair 0.09 ps (build/cross/dcc/sens3_trial). Every device run, with the loops,
adds up to about 1.35 ps (root sum of squares).

The rest is the bench's window, not the devices. A nominal run starts symmetric, so the loops
start where they end. A mismatch sample starts from an operating point with the ring at rest,
where the ring's offsets are amplified, and the buffer loop settles there to a state far from
the one it needs once the ring runs. Sample 21, run for 30 ns with the loops' nodes saved
(build/cross/dcc/s21), starts with 34.6 mV between the means of ck1 and ck1n, and the loop has
brought it to 23.6 mV at 10 ns and 12.5 mV at 28 ns, a time constant of about 20 ns against the
bench's window of about 2.5 to 7.5 ns. The converter loops settle within about 6 ns. So the
30-sample figure above reads the buffer loop before it has done its work.

Eight of the samples, those with the largest skews, were run again with the window moved to I
cycles 48 to 55, about 30 ns in (`bench/iq_skew.py --settle 48` with the sample's own header and
cells, build/cross/dcc/long_N, 9.8 CPU-minutes for the eight). Each found the same band and code
as in the sample run. Skew at clk_i and clk_q, with the CML part in parentheses:

| Sample | Without loops | Loops, cycles 4 to 11 | Loops, cycles 48 to 55 |
|---|---|---|---|
| 2 | +10.93 (+8.34) ps | +5.24 (+0.85) ps | +6.11 (+3.65) ps |
| 3 | +3.35 (-4.10) ps | -0.22 (-5.24) ps | +0.49 (-4.36) ps |
| 6 | -11.22 (-8.82) ps | -3.65 (-1.75) ps | -6.03 (-4.41) ps |
| 10 | -4.43 (-4.33) ps | -4.83 (-6.05) ps | -2.15 (-4.35) ps |
| 13 | +6.51 (+4.64) ps | +4.82 (+5.56) ps | +3.04 (+4.39) ps |
| 14 | -10.74 (-8.06) ps | -5.70 (-2.69) ps | -7.52 (-5.12) ps |
| 21 | +7.02 (+0.54) ps | +8.62 (+6.33) ps | +4.39 (+2.60) ps |
| 29 | +2.14 (-1.89) ps | -4.17 (-4.53) ps | -1.51 (-2.75) ps |

Over these eight the spread (root mean square about zero) is 7.81 ps without the loops, 5.14 ps
in the bench's window and 4.55 ps at 30 ns, and for the CML part 5.84, 4.56 and 4.04 ps. The loop
was still settling at 30 ns, and longer runs were not made. Even so, CML parts of
4 to 5 ps remain in five of the eight, so offsets that a duty-cycle loop at ck1 can't see, such as
those between the master and the slave, hold a large share, and a loop that senses the skew of
I and Q itself would be the next step.

With the loops the div4 bench on the same copy still divides over the range at every corner
(build/cross/dcc/div4-CORNER: tt 1.997 to 4.364 GHz, slow 2.025 to 3.816 GHz, fast 2.170 to
4.413 GHz), the nominal skew reads +0.81, +1.17 and -2.02 ps at tt, slow and fast
(build/cross/dcc/nom_both2_tt, nom_both_slow and nom_both_fast, bench/iq_skew.py), and nbc_div4
draws 10.89, 10.58 and 10.75 mW from vcc and 1.96, 1.62 and 2.10 mW from vdd, 0.2 to 0.35 mW more
from vcc than without the loops. These are pre-layout figures, and the fault div4_latch_starved
was not run on this copy.

Not adopted: the row is still missed in every run made, and the loops are not drawn. Judging
a loop this slow also needs a skew run that starts it from its running state, or one several
times longer than the bench's, which the sample budget does not hold.
