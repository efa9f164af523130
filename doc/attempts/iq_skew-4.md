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

Both loops settle at the operating point, where the ring stands still and the converter's
inverters rest at their threshold, so the bench's window sees them already near their final
state. The designed offset of M4 is then cancelled by the loop (15 mV between vga and vgb at the
operating point, tt).

Figure: 3 sigma -10.10 ps and +12.72 ps against ±6 ps (30 samples at tt: mean +1.31 ps, sigma
3.80 ps, samples -5.70 to +8.62 ps). At the CML outputs the samples read a sigma of 2.89 ps and
the converters' part 2.35 ps. The same extraction without the loops gave sigma 5.41 ps (CML
4.33, converters 3.17 ps, -14.50 and +17.98 ps at 3 sigma, build/signoff/divdcc-iq-tt). The loops'
devices come last in the netlist, so both runs draw the same samples for the divider's own
devices, and the pairs of figures correlate (0.49 for the CML part, 0.71 for the converters').
A line fitted through the pairs passes 33 % of the CML part and 52 % of the converters' part,
and leaves 2.56 and 1.69 ps of sigma that the loops' own devices and the parts they do not
correct add. Pre-layout (extracted divider plus hand-added devices), `signoff sim
build/scratch-dcc.toml iq_skew --corner tt --samples 30 --out build/signoff/divdcc-trial-mc`,
a scratch configuration that takes the same benches with the trial netlist, 16.9 CPU-minutes for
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
0.22 ps and the Q converter pair 0.40 ps. Every device run, with the loops, adds up to about
1.4 ps, so most of the 3.80 ps lies in devices that were not perturbed. The loops' own devices
are among them (the hv sense pair spreads by 1.1 mV a device, and the sensitivity tool has no
rule for hv MOS), and which of them carry it was not found.

With the loops the div4 bench on the same copy still divides over the range at every corner
(build/cross/dcc/div4-CORNER: tt 1.997 to 4.364 GHz, slow 2.025 to 3.816 GHz, fast 2.170 to
4.413 GHz), the nominal skew reads +0.81, +1.17 and -2.02 ps at tt, slow and fast
(build/cross/dcc/nom_both2_tt, nom_both_slow and nom_both_fast, bench/iq_skew.py), and nbc_div4
draws 10.89, 10.58 and 10.75 mW from vcc and 1.96, 1.62 and 2.10 mW from vdd, 0.2 to 0.35 mW more
from vcc than without the loops. These are pre-layout figures, and the fault div4_latch_starved
was not run on this copy.

Not adopted: the row is still missed, and the loops are not drawn. The 3 sigma figure would
need the residual CML part below about 1.5 ps, which asks for a sense pair with a smaller offset
than a 20/2 um hv NMOS pair gives, or a sensor of the skew itself, and more loop gain in the
converters than a passive sum of vg and the output can give.
