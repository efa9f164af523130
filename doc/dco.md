# DCO and its bias

The DCO is a three-stage differential ring of npn13G2 stages on 250 ohm rsil loads. Each stage has
an input pair on a 1 mA tail and a cross-coupled latch pair on a tail of about 0.2 to 0.35 mA. Both
tails are npn13G2 mirror outputs degenerated in rppd (0.47 V on the input tail at 27 C, at least
0.39 V on the latch tail), so the emitter nodes at 1.5 to 1.6 V never reach an lv device. The
latch pair's negative conductance slows the stage, so the latch current sets the frequency: less
latch current, higher frequency.

## Tuning

The band code switches a 5-bit binary cap_cmim bank (units of about 8 fF, 2.3 um square) on each
side of every stage through sg13_lv_nmos switches to vss. An open switch is held at 0.6 V by a
300 k/300 k rhigh divider from the inverted band bit, so its drain swings about 0.3 to 0.9 V and
no lv device sees more than 1.32 V. A closed switch returns its divider to 0 V, so the divider
draws current only while its bit is off.

The fine code sinks current from the latch reference diode (nbc_dco_ref), which the three latch
tails mirror at 2:1. The DAC is segmented: fine7..6 drive three thermometer segments of 64 units
and fine5..0 six binary segments, all sg13_lv_nmos unit sources of 0.31 uA (a PTAT unit, from
ib_fine into a 40-unit diode). An hv NMOS cascode with its gate on vdd separates the DAC from the
1.45 V reference node, so the DAC's own nodes stay below 0.4 V. Fine code up takes more current
out of the latch reference and raises the frequency.

Every code input passes through a small inverter in nbc_dco_bandbuf or nbc_dco_finebuf.

## Bias

nbc_bias contains two ln(8) VT cores of npn13G2 with hv PMOS mirrors, each with a start-up that
injects current while a copy of the core current is missing. Core A runs on rppd (25 uA, constant
gm) and gives ib_tail, ib_fine, ib_cml and ib_conv. Core B runs on an rsil replica of 4.16 ring
loads (52 uA). The latch reference is 6.5 I_B over rsil less 7 I_A over rppd, so the latch tail
falls with temperature as the rsil loads rise and the ring frequency holds. The small-signal
coefficient (4VT/R_L per stage) left 13.8% of drift, so the two halves were scaled up together
until the drift at the band centre fell to about 1%.

| Port | Block | Current at 27 C (tt) | Terminated in |
|---|---|---|---|
| ib_cml | nbc_bias to nbc_div4 | 100 uA, from vcc | nbc_div4's own diode |
| ib_conv | nbc_bias to nbc_div4 | 100 uA, from vcc | nbc_div4's own diode, below 1.2 V |
| ib_tail | nbc_bias to nbc_dco | 125 uA, PTAT over rppd | npn diode at 1.27 V, mirrored 8:1 to each input tail |
| ib_latch | nbc_bias to nbc_dco | 163 uA, rsil PTAT less rppd PTAT | npn diode at 1.45 V, mirrored 2:1 to each latch tail |
| ib_fine | nbc_bias to nbc_dco | 12.5 uA, PTAT over rppd | lv NMOS diode at 0.34 V, 1/40 is the DAC unit |

Port order: nbc_bias is `vcc vdd vss ib_cml ib_conv ib_tail ib_latch ib_fine`, and nbc_dco is
`vcc vdd vss ib_tail ib_latch ib_fine band0 .. band4 fine0 .. fine7 outp outn`. The top joins
the three DCO bias nets by name and nothing else may load them.

## Measured (schematic, tt)

Every figure comes from a transient of nbc_bias and nbc_dco with outp/outn loaded by
nbc_dco_load (bench/dco.py, decks under runs/dco/). A run takes about 15 s.

| Band | Fine 0 | Fine 128 | Fine 255 |
|---|---|---|---|
| 0 | 3.549 GHz | 3.885 GHz | 4.258 GHz |
| 8 | 2.872 GHz | 3.159 GHz | 3.481 GHz |
| 16 | 2.349 GHz | 2.589 GHz | 2.860 GHz |
| 24 | 2.019 GHz | 2.228 GHz | 2.465 GHz |
| 31 | 1.838 GHz | 2.030 GHz | 2.248 GHz |

3.2 GHz is band 8, fine 144 (3.198 GHz, runs/dco/tt_b8_f144/dco.spice), and 2.8 GHz is band 14,
fine 118 (2.801 GHz, runs/dco/tt_b14_f118/dco.spice). The fine range at the band 8 centre is 19%
(±9.6%), which puts the LSB at about 2.4 MHz. The curves are in plots/dco_tuning_tt.png.

Band 8 over temperature (bench/dco_temp.py):

| Temperature | Fine 0 | Fine 128 | Fine 255 | Fine range |
|---|---|---|---|---|
| -40 C | 2.920 GHz | 3.160 GHz | 3.424 GHz | 16.0% |
| 27 C | 2.872 GHz | 3.159 GHz | 3.481 GHz | 19.3% |
| 105 C | 2.796 GHz | 3.124 GHz | 3.485 GHz | 22.1% |

At the segment boundaries of band 8 the code steps are small but positive: fine 63 to 64 moves
3.01162 to 3.01176 GHz and fine 127 to 128 moves 3.15848 to 3.1589 GHz. Only these two boundaries
have been run.

The drift at fine 128 is 1.2% from -40 to 105 C, 4.3% at fine 0 and 1.8% at fine 255.

Supply at band 8, fine 144 (operating point): the DCO takes 4.41 mA from vcc (11.0 mW, of which
0.6 mA is the two dummy divider inputs) and 43 uA from vdd. nbc_bias takes 1.07 mA from vcc
(2.7 mW), of which 0.3 mA goes on into the DCO references and 0.2 mA to the divider.

Device voltages over the last cycles at band 0 and 31, fine 0 and 255 (bench/dco_soa.py): the
least margin is 115 mV, on a closed bank switch (gate 1.2 V against a drain a few mV below 0), and
the lv logic sits at its 1.2 V supply with 120 mV. The HBT with the least Vce margin keeps 435 mV.

The bias starts from a 1 us ramp of both supplies at slow and -40 C (bench/dco_startup.py): ib_tail
passes 50 uA at 0.81 us and settles at 92 uA.

## Not done yet

Only tt has been run, plus the start-up at slow cold. The binary bank has an uneven step at band
7 to 8 (about 6.7% against 2.6% on average), because the per-node parasitics and off-bias
dividers do not scale with the bit weight. The fine range grows from 16% cold to 22% hot, about
±16% of fine gain against the ±12% budget. The bias takes more than its 1 mW budget. The voltage
check covers lv MOS and HBT Vce in steady oscillation, not hv devices or the supply ramp.
