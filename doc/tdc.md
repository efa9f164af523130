# PFD and TDC

The phase detector is a PFD of two kit flip-flops (`sg13g2_dfrbp_1`) followed by a 48-tap inverter
chain TDC. `up` rises at the reference edge and `dn` at the feedback edge. The earlier of the two
starts an edge down the chain, and the later one clocks a row of capture flops that record how far
it got. A cross-coupled NAND latch records which edge came first. Every result is retimed on the
falling reference edge, so the logic sees a word that has been settled for half a reference cycle
when it samples on the rising edge.

## Ports

| nbc_pfd | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, ground |
| ref | in | Reference from the receiver |
| fb | in | Feedback from the TSPC divider, rising edge is the timing edge |
| dith0, dith1, dith2 | in | Dither code, delays ref by code/8 of a TDC step |
| up | out | High from the (dithered) reference edge until reset |
| dn | out | High from the feedback edge until reset |

| nbc_tdc | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, ground |
| ref | in | Reference, its falling edge retimes the outputs |
| up, dn | in | From nbc_pfd |
| t0 ... t47 | out | Thermometer, tk = 1 when the start edge had passed tap k at capture |
| sign | out | 1 when ref led fb (fb late) |

The outputs change only just after the falling edge of ref and are static CMOS levels.

## PFD and dither

The reference passes `nbc_pfd_dither`: a weak inverter drives a node carrying three nmos gate
capacitors of one, two and four unit devices (`m=1, 2, 4`). Source and drain of each are driven by a
small inverter from its dither bit. With the bit at 1 the channel side sits at ground, the gate is
inverted while the node crosses mid-rail, and the full gate capacitance loads the edge. With the bit
at 0 the channel side sits at vdd and the device adds little. The local inverters keep the kick of
the varactors off the logic. The same cell with its code tied to 0 sits in the feedback path, so
zero delta at the ports is zero delta at the flip-flops for code 0.

The unit gate (0.3 by 0.22 um) was sized so that one code moves the edge by close to 1/8 of a TDC
step at every corner. The dither delay and the chain delay are both inverter delays and track each
other over process, supply and temperature.

The reset of the PFD is a NAND of `up` and `dn` through one kit delay gate (`sg13g2_dlygate4sd1_1`).
It keeps both outputs high long enough for the capture clock of the TDC to make a full pulse.

Note that the dither code must not change while the reference edge passes the dither cell. The logic
updates it on the rising reference edge, after its own clock-to-output delay, which is later than
the edge at the cell by the receiver and dither delays only. The integration bench must confirm this
margin.

## TDC

The start edge is the OR of `up` and `dn` (kit `sg13g2_or2_1`), which passes one lead-in stage and
then the 48 stages of `nbc_tdc_delay` (1.2 um nmos, 2.0 um pmos). Each stage drives the next one,
one capture flop and an estimated 1 fF of wire. Alternate taps rise and fall as the edge passes, and
the flops of the rising taps get one more small inverter (`nbc_tdc_inv`) before retiming, so that
every output is 1 once the edge has passed. The lead-in was chosen so that tap 0 is taken as passed
from a delta of about one step, which makes the count the floor of |delta| over the step.

The capture flop `nbc_tdc_capture` (10 transistors) has a clocked-inverter input stage followed by
the TSPC evaluation and output stages. Its input pmos pair is gated by `clk` and its input nmos pair
by `clkb`, so a tap is taken at the same instant whether it rises or falls (see the failure note on
the capture edge skew). Its output is dynamic while the clock is low and only has to hold until the
next falling reference edge. `clk` is the NAND of `up` and `dn` through three kit inverters ending in
`sg13g2_inv_16`. `clkb` is taken one stage earlier through `sg13g2_inv_2` onto a lighter load, so it
falls within a few ps of the rising `clk`.

The sign comes from `nbc_tdc_arbiter`, two cross-coupled NAND gates on `up` and `dn`. Its output
`first_n` goes low when `up` came first and is captured by one more capture flop with the taps.

The retiming flop `nbc_tdc_retime` (11 transistors) is a TSPC flop on the falling clock edge with a
static output inverter. Its clock is `ref` through `sg13g2_buf_8`.

| Leaf cell | Transistors | Instances |
|---|---|---|
| nbc_tdc_delay | 2 | 50 (lead-in, 48 taps, end load) |
| nbc_tdc_inv | 2 | 26 (24 polarity flips, lead-in and arbiter loads) |
| nbc_tdc_capture | 10 | 49 |
| nbc_tdc_retime | 11 | 49 |
| nbc_tdc_arbiter | 8 | 1 |
| nbc_pfd_dither | 13 | 2 |

## Results

All figures are schematic-level transistor runs made by `bench/tdc.py`. The deck of a corner is
`runs/tdc/CORNER/tdc_CORNER.spice`, the dither deck `runs/tdc/CORNER/tdc_dither_CORNER.spice`. The
sweep drives ref and fb from 100 ohm sources with 50 ps edges through kit buffers, one reference
cycle at 100 MHz for each delta from -993 to +1007 ps in 100 ps steps, and reads the retimed word late
in each cycle. The step is the least-squares slope of count against |delta| over the points that are
neither 0 nor 48. The linearity is the largest deviation from that line, where an ideal quantiser
reads 0.5 step. The dither shift is the delay of the rising `up` edge for codes 0 to 7, and its LSB
is the slope of a line through them.

| Figure | tt | slow | fast |
|---|---|---|---|
| Step (ps) | 32.9 | 47.5 | 24.0 |
| Span, 48 steps (ps) | 1580 | 2280 | 1150 |
| Span in DCO periods at 2.8 GHz | 4.43 | 6.39 | 3.22 |
| Fit offset (ps) | 6.8 | -7.5 | -5.1 |
| Largest deviation from the line (steps) | 0.90 | 0.91 | 0.65 |
| Chain stage delay, least to largest (ps) | 32.0 to 33.4 | 44.8 to 47.3 | 22.9 to 24.4 |
| Wrong signs beyond one step, of 20 | 0 | 0 | 0 |
| Bubbles in 21 words | 0 | 0 | 0 |
| Dither LSB (ps) | 3.78 | 5.17 | 3.03 |
| Dither LSB (steps) | 0.115 | 0.109 | 0.127 |
| Dither, worst code off its line (ps) | 1.32 | 0.79 | 1.08 |
| Capture clock pulse (ps) | 450 | | |
| PFD supply current at 100 MHz (uA) | 24.3 | 22.7 | 26.1 |
| TDC supply current at 100 MHz (uA) | 187 | 173 | 205 |
| Sweep run time (s) | 651 | 550 | 622 |
| Dither run time (s) | 239 | 248 | 269 |

The transistor count is 106 for nbc_pfd (two kit flip-flops, the reset gates and two dither cells)
and 1211 for nbc_tdc, with the kit cells expanded (`python3 bench/tdc.py --count`). `tdc_step` read
33.45 ps at tt in 191 s, 1.6% from the sweep. The run times were taken with a second ngspice run
beside them on a shared machine.

Two points are open. At +7 ps every corner reads a count of 1 with sign 0. The first tap is taken
below one step (the fit offsets are -0.2 to +0.2 step where a floor would give +0.5), so the lead-in
wants about half a stage more delay. The sign decides for fb at +7 ps, which we expect comes from
the unequal loads on the arbiter outputs (a capture flop on one, a small inverter on the other).
The step at slow is 47.5 ps against the 40 ps budgeted for jitter.

Supply currents are averages over the sweep at 100 MHz, with `vdd` of the PFD and of the TDC
measured apart from the bench buffers.

## Running

```
python3 bench/tdc.py --corner tt            # sweep, one run of 22 cycles
python3 bench/tdc.py --corner tt --dither   # dither shift, one run of 9 cycles
python3 bench/tdc.py --corner tt --step-only
python3 bench/tdc.py --count                # transistors, needs make netlists
```

`tdc_step(corner, workdir)` in `bench/tdc.py` returns the step in seconds from one run of six cycles
(three with ref leading, three with fb leading, 0.15 to 0.9 ns), for the loop bench and the model.
The decks use `trtol=1`. With ngspice's default the stage delays scattered by a third and the counts
moved by up to three, see the failure note on transient accuracy.
