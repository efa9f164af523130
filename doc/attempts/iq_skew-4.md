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

Not adopted: the row is still missed, and the loops are not drawn. The 3 sigma figure would
need the residual CML part below about 1.5 ps, which asks for a sense pair with a smaller offset
than a 20/2 um hv NMOS pair gives, or a sensor of the skew itself, and more loop gain in the
converters than a passive sum of vg and the output can give.
