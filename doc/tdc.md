# PFD and TDC

The phase detector is a PFD of two kit flip-flops (`sg13g2_dfrbp_1`) followed by a 48-tap inverter
chain TDC. `up` rises at the reference edge and `dn` at the feedback edge. An arbiter decides which
came first, and its decision starts an edge down the chain. The later of the two edges clocks a row
of capture flops that record how far the start edge got. The capture flops hold the word until the
next capture, and the logic takes it into its input register on the falling reference edge. One
retiming flop on that edge carries a toggle that flips once per capture, so the logic can tell a new
word from an old one.

The logic decodes the count n and the sign s as e = s(n + 1/2) steps, positive when the reference
came first (feedback late).

## Ports

| nbc_pfd | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, ground |
| ref | in | Reference from the receiver (`ref_clk`) |
| fb | in | Feedback from the TSPC divider, rising edge is the timing edge |
| tap_i | in | Calibration tap of I from `nbc_div4` |
| cal | in | Calibration mode, changed by the logic just after a rising reference edge |
| dith0, dith1, dith2 | in | Dither code, delays ref by code/8 of a TDC step, changed on the falling reference edge |
| up | out | High from the (dithered) reference edge until reset |
| dn | out | High from the feedback edge until reset |
| fb_clk | out | fb through a kit buffer, the logic's feedback clock |

| nbc_tdc | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V, ground |
| ref | in | Reference, its falling edge retimes the toggle |
| up, dn | in | From nbc_pfd |
| t0 ... t47 | out | Thermometer, tk = 1 when the start edge had passed tap k at capture |
| sign | out | 1 when ref led fb (fb late) |
| toggle | out | Flips once per capture, retimed on the falling edge of ref |

`nbc_div4` has one more port, `tap_i`, after `fb`. In `nbc_top` the ports are those of the
architecture, with `cal`, `fb_clk`, `tdc_toggle` and the capture flop outputs `t0` to `t47`.

t0 to t47 and sign change right after the capture. At slow the capture clock rises 1.08 ns plus the
delta after the rising edge of `ref_clk` (multiplexer, dither cell, PFD flop and the capture clock
path), so in lock the word is settled about 4 ns before the falling edge, and every word with fb up to
1.9 ns (40 steps) late is settled more than 2 ns before it. At the end of the span (2.24 ns) the margin
is 1.6 ns, and a calibration read is captured up to 3.2 ns after the rising edge (see below). Their outputs are dynamic between captures (see below). A word
whose capture falls later in the cycle, as when the loop is far out of lock, is taken one cycle late,
and the toggle tells the logic so.

## PFD, dither and calibration path

Both PFD inputs pass a kit multiplexer (`sg13g2_mux2_1`) selected by `cal`, so the normal path has
the same delay on ref and fb. The reference then passes `nbc_pfd_dither`: a weak inverter drives a
node carrying three nmos gate capacitors of one, two and four unit devices (`m=1, 2, 4`). Source and
drain of each are driven by a small inverter from its dither bit. With the bit at 1 the channel side
sits at ground, the gate is inverted while the node crosses mid-rail, and the full gate capacitance
loads the edge. With the bit at 0 the channel side sits at vdd and the device adds little. The same
cell with its code tied to 0 sits in the feedback path, so zero delta at the ports is zero delta at
the flip-flops for code 0. The unit gate was sized so that one code moves the edge by close to 1/8 of
a TDC step at every corner, and the dither and the chain delays are both inverter delays that track
each other.

The logic changes the dither code on the falling reference edge. The code then settles while only
the falling edge, which the PFD ignores, is in the dither cell, and the rising edge 5 ns later finds
it still (see the race figures below).

The reset of the PFD is a NAND of `up` and `dn` through one kit delay gate (`sg13g2_dlygate4sd1_1`).
It keeps both outputs high long enough for the capture clock of the TDC to make a full pulse.

In calibration mode the multiplexers take two kit flops (`sg13g2_dfrbpq_1`) clocked by `tap_i`
instead. Both are held in reset while ref is low. After the rising reference edge the first rising
edge of I sets `cal_a` and the next one sets `cal_b`, which follows `cal_a`. So the PFD sees one
pair of edges exactly one I period apart in every reference cycle, and the TDC reads one I period
(714 ps at 1.4 GHz, about 30 steps at the fast corner). Both flops clear when ref falls. A tap edge
that arrives right at the release of the reset is taken either then or one period later, and the
read is the same. `cal_b` carries the same gate load as the D input of `cal_b` on `cal_a`, so the
two edges leave with equal delays. The first word after `cal` changes mixes a reference or feedback
edge with a calibration edge and must be dropped by the logic.

The tap itself sits in `nbc_div4`: two inverters (0.3/0.6 um, then 0.8/1.6 um) on the I converter
output with 10 fF of route, and the same tap and route on Q with its output open, so I and Q carry
equal loads.

## TDC

`up` and `dn` first pass a `sg13g2_buf_8` each, so that their edges at the arbiter and the clock
gate are short. The arbiter `nbc_tdc_arbiter` is a cross-coupled NAND latch of 1.0 um devices.
Exactly one of its outputs falls, and a NAND of the two (`nbc_tdc_stop`) gives the start edge. It
drives one lead-in stage and then the 48 stages of `nbc_tdc_delay` (1.2 um nmos, 2.0 um pmos).
Each stage drives the next one, one capture flop and an estimated 1 fF of wire. Alternate taps rise
and fall as the edge passes, and the flops of the rising taps get one more small inverter
(`nbc_tdc_inv`), so that every output is 1 once the edge has passed.

Starting the chain from the arbiter matters near zero. In the first cut the start was an OR of `up`
and `dn`. When both rose together its two pull-downs worked at once and the chain started up to
20 ps early, so every delta below about one step read a count of 1, and the 0.3 um arbiter was still
undecided when the sign was captured (see the failure note on the sign near zero). Now exactly one
gate input switches for either sign, and a near tie starts the chain late, which reads count 0.

The capture clock is the NAND of the buffered `up` and `dn` (`nbc_tdc_stop`, whose two nmos stacks
take the inputs in opposite order, so both arrive through equal paths), then two chain stages and
three kit inverters ending in `sg13g2_inv_16`. The two chain stages, with seven small loads on the first,
put the first threshold near one step. They also give the arbiter about 60 ps more before the sign
is captured. `clkb` is taken one stage before `clk` through `sg13g2_inv_2` and one minimum inverter
beside it onto a lighter load, so that it falls just early enough for rising and falling taps to be
taken together. The skew this trim sets does not follow the stage delay across corners. Two minimum
inverters balanced the polarities at tt and slow and left them 0.4 step apart at fast, so one is a
compromise (see the failure notes on the capture polarity trim and on the polarity skew at fast).

The capture flop `nbc_tdc_capture` (10 transistors) has a clocked-inverter input stage followed by
the TSPC evaluation and output stages. Its input pmos pair is gated by `clk` and its input nmos pair
by `clkb`, so a tap is taken at the same instant whether it rises or falls (see the failure note on
the capture edge skew). Its output is dynamic while the clock is low and holds the word until the
next capture. Each output carries 3 fF for its route to the logic's input register, which should be
placed next to the TDC. The sign is one more capture flop on the arbiter output, and an identical
flop sits on the other arbiter output so that both carry one load.

The toggle is a kit flop (`sg13g2_dfrbp_1`, its Q_N fed back to D) clocked by the capture clock. It
is static, so a run of cycles without captures cannot flip it. The retiming flop `nbc_tdc_retime`
(a TSPC flop on the falling clock edge with a static output inverter) takes it on the falling edge
of ref.

| Leaf cell | Transistors | Instances |
|---|---|---|
| nbc_tdc_delay | 2 | 52 (lead-in, 48 taps, end load, two in the capture clock) |
| nbc_tdc_inv | 2 | 33 (24 polarity flips, a lead-in load, seven capture clock loads, a clkb trim) |
| nbc_tdc_capture | 10 | 50 (48 taps, sign and its twin) |
| nbc_tdc_arbiter | 8 | 1 |
| nbc_tdc_stop | 6 | 2 (start and capture clock) |
| nbc_tdc_retime | 11 | 1 |
| nbc_pfd_dither | 13 | 2 |

The kit cells add two `sg13g2_buf_8`, four inverters of the capture clock and the toggle flop.

## Results

All figures are schematic-level transistor runs made by `bench/tdc.py` with
one ngspice thread each on a shared, loaded machine (load 6 to 10 on 8 cores). The bench drives ref
and fb from 100 ohm sources with 50 ps edges through kit buffers, the toggle's clock from its own
buffer, and the I tap in calibration runs from a 50 ohm source through a kit buffer. The PFD starts
from its reset state (`.ic` on `up`, `dn` and the reset), and each word is read 9.8 ns into its cycle
and compared with the word read 3 ns into it (2 ns before the falling edge). The characterisation
and transfer runs of the present design are in runs/tdc/r2/CORNER. The calibration, race and
dither runs in runs/tdc/CORNER were made before the `clkb` trim and the capture clock load were
changed (see Tries at the first count). The race and dither runs were not repeated, and the
calibration runs were, with the same figures (see Calibration read). The chain itself did not change.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Step, mean stage delay (ps) | 32.90 | 46.60 | 23.68 | `tdc_CORNER` |
| Stage delay, least to largest (ps) | 31.7 to 33.5 | 44.7 to 47.3 | 22.7 to 24.5 | `tdc_CORNER` |
| Span, 48 steps (ps) | 1579 | 2237 | 1137 | `tdc_CORNER` |
| Span in DCO periods at 2.8 GHz | 4.42 | 6.26 | 3.18 | `tdc_CORNER` |
| Zero offset (steps) | +0.012 | +0.011 | +0.017 | `tdc_CORNER` |
| Capture clock pulse (ps) | 494 | 702 | 355 | `tdc_CORNER` |
| PFD and TDC supply current at 100 MHz (uA) | 32 and 177 | 30 and 166 | 35 and 190 | `tdc_CORNER` |
| Step from `tdc_step` (ps) | 32.95 | 46.55 | 23.66 | `tdc_step_CORNER` |

`tdc_step` was run again at fast only (runs/tdc/r2/fast). The tt and slow values are from
runs/tdc/CORNER, with the same chain.

The span is 1137 ps at fast against the 786 ps (2.2 DCO periods at 2.8 GHz) that the calibration
read needs. The step at slow is 46.6 ps, above the 40 ps assumed in the jitter budget.

### Transfer near zero

`--transfer` reads the decoded error over -3 to +3 steps in quarter steps (24 cycles, the points at
(k + 1/2)/4 of the nominal step) after six cycles across the chain that give the step of the run
by a fit. The phase of each point is the delta between the ref and fb ports divided by that step.
The offset of a window is the mean of e minus the phase over four neighbouring points, one step. An
ideal quantiser gives 0 in every window, and one whose thresholds sit x steps late gives about -x.
The zero offset is the window around zero.

| Figure (`tdc_transfer_CORNER`) | tt | slow | fast |
|---|---|---|---|
| Step of the run (ps) | 32.43 | 47.24 | 23.56 |
| Zero offset (steps) | +0.013 | +0.011 | +0.016 |
| Worst window offset (steps) | +0.189 | +0.245 | +0.238 |
| Wrong signs beyond half a step, of 20 | 0 | 0 | 0 |
| Wrong signs within half a step, of 4 | 0 | 0 | 0 |
| Boundary bits held between 20% and 80% of vdd | 2 | 1 | 0 |
| Words not settled 2 ns before the falling edge | 0 | 0 | 0 |
| Analysis time of the run (s) | 540 | 483 | 575 |

Near zero the detector is right at every corner: the sign is correct down to ±0.11 step, and the
window around zero is within 0.02 step. Over ±3 steps every window is within 0.25 step, with little
to spare at slow and fast. The remaining error is a skew between the two tap polarities that
changes with the corner. At slow the even (rising) taps are taken about 0.2 step early, so the
first count starts near 0.8 step and the windows from ±0.5 to ±1.3 steps sit at 0.22 to 0.24. At
fast the odd (falling) taps are about 0.2 step early, so count 1 ends near 1.8 steps and the
windows from 1.5 to 2.6 steps sit at 0.17 to 0.24. At tt only tap 2 is early and one window
reaches 0.19.

### Tries at the first count

All tries are transfer runs at the corners named, with the figure the worst window offset.

| Try | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| First round | One lead-in stage, two `clkb` trim inverters, six capture clock loads | 0.029 | 0.024 | 0.288 | runs/tdc/CORNER |
| a | Two more lead-in stages and two more capture clock stages, each with a tap-like load | 0.029 | not run | 0.288 | runs/tdc/r2/tt_a, fast_a |
| b | First round with one `clkb` trim inverter and seven capture clock loads | 0.189 | 0.245 | 0.238 | runs/tdc/r2/CORNER |

The first round left a first count about 0.7 step wide at fast, which we had put down to the slow
start edge out of the NAND. Try a gave exactly the same 24 decoded points as before at tt and fast,
so the start edge was not the cause, and it was taken out again. The thresholds of the first round
show the real cause: at fast the rising taps sat about 0.2 step late and the falling taps 0.2 step
early, while both were in place at tt and slow. Rising taps are taken on `clkb` and falling taps on
`clk`, and the trim inverters that move `clkb` early had been set at tt and slow. Try b takes one
of them out, which splits the skew between slow and fast, and a seventh small load re-centres the
thresholds. A capture that takes both polarities through the same device type would remove the
skew instead of sharing it out, and is the next step if more margin is needed.

The first round's thresholds were set step by step with this bench (runs/tdc/explore). With `sg13g2_buf_4` on `up` and `dn`, shifting all thresholds with the loads on the
capture clock path only moved the error of a narrow first count from one side to the other: five
loads gave -0.254 at tt and -0.266 at slow (runs/tdc/v7), six +0.254, +0.165 and +0.287 at tt, slow
and fast (runs/tdc/buf4), seven +0.263 at tt and +0.218 at fast (runs/tdc/v8). The sharper edges of
`sg13g2_buf_8` closed the first count at tt and slow.

A capture flop that takes its tap in the middle of the transition holds a level between the rails
until the next capture, because the flop has no regenerating stage. The logic's input register
resolves it. This happened to at most two boundary bits in 30 cycles at a corner, and never away
from the boundary.

### Calibration read

`--cal` runs one normal cycle for the step, one cycle that switches `cal`, and seven calibration
reads with the tap at 1.4143 GHz, so the tap's phase against the reference moves by a seventh of a
period from read to read. The I period is taken from the tap waveform, between the two tap edges
that set `cal_a` and `cal_b`.

| Figure (`tdc_cal_CORNER`) | tt | slow | fast |
|---|---|---|---|
| I period from the waveform (ps) | 706.5 | 706.5 | 707.4 |
| Step of the run (ps) | 32.89 | 46.45 | 23.64 |
| Count of the seven reads | 21 | 15 | 29 to 30 |
| Worst decoded read minus period/step (steps) | +0.03 | +0.31 | +0.56 |
| Interval at the PFD outputs minus the I period (ps) | -2.1 to -4.1 | -2.2 to -5.3 | -2.6 to -4.6, once -17.7 |
| Words not settled 2 ns before the falling edge | 0 | 2 | 0 |

Each read spans exactly one I period. The interval that reaches the PFD is 2.1 to 5.3 ps short,
a bias of at most 0.75% of the period. At fast one read was 17.7 ps short: its first tap edge
came as the reset of `cal_a` was released, which stretched that flop's clock-to-output delay. We
estimate (not measured) that tap edges within about 20 ps of the release do this, about 3% of reads,
which would move a 64-read average by about 0.1%. At slow the calibration pair
is captured 2.5 to 3.2 ns after the rising reference edge, because the read waits for a tap edge and
then one whole period, so the word is settled 1.8 ns, not 2 ns, before the falling edge in two of
the nine cycles. `--cal` now also writes the words at the simulator's own time points and prints,
over the seven clean reads, the least time from the capture clock to the falling edge of the
reference source (`capture_margin_ns`), the longest time from the capture clock to the last tap
or sign crossing vdd/2 among the reads that changed the word (`settle_after_capture_ns`), the
least settling margin of those reads (`settle_margin_ns`), and the capture margin less that
settling (`settle_margin_estimate_ns`), which covers the reads that left the word as it was.

| Figure (`tdc_cal_CORNER`, build/tdcsettle/bench/CORNER) | tt | slow | fast |
|---|---|---|---|
| Capture clock before the falling edge, least (ns) | 2.428 | 1.924 | 2.808 |
| Capture clock to the last crossing, longest (ns) | 0.173 | 0.264 | 0.339 |
| Word settled before the falling edge, reads that changed it (ns) | 2.861 | 1.661 | 2.974 |
| Capture margin less that settling (ns) | 2.255 | 1.661 | 2.469 |
| CPU of the run (s) | 177 | 167 | 216 |

These runs have the present capture clock and `clkb` trim, and they repeat every figure of the table
above (the fast step reads 23.65 ps).

The wait is what sets this. The flops' reset recovery holds off a tap edge until 0.24 to 0.34 ns
after the rising edge, the read then waits up to one I period for a tap edge and spans one more,
and from the second tap edge to the settled word takes 1.58 ns, of which everything but the
calibration flop's own 0.24 ns is the normal path that sets the TDC's thresholds. So even a release
right at the rising edge leaves the worst word settling 3.0 ns after it. We tried three changes at
slow (schematic, build/tdcsettle). Taking ref on the flops' D input with `cal` on their reset gained
0.1 ns (1.84 ns), and ref straight to D gained nothing more at the phases read. A read started
0.7 ns after the falling edge through a delay gate left 6.7 ns, but the first calibration word
after `cal` rises is then taken a cycle later, and when the feedback edge trails the switch of the
multiplexers that word is a count from the reference edge (48 in the bench), so the logic would
have to drop two words, or the PFD be cleared when `cal` changes. None of the three was adopted.
A read whose interval falls on a count boundary can also hold one bit near mid-rail that crosses
vdd/2 up to 0.8 ns after the capture clock.

### Dither code race

`--race` drives three receivers from one 50 ohm reference pad with 200 ps edges, each with its own
PFD. One holds the dither code at 0, one at 7, and one takes it from a kit flip-flop on the falling
edge of its `ref_clk` that toggles between 0 and 7 every cycle. The dithered edge (`refd`) of the
toggled copy is compared with the held copy of the same code in each of eight cycles.

| Figure (`tdc_race_CORNER`) | tt | fast |
|---|---|---|
| Worst shift against the held code (ps) | 0.01 | 0.00 |
| Code 7 against code 0, held (ps) | 27.3 | 20.7 |
| Dither LSB from that (steps) | 0.118 | 0.125 |
| Code change after the falling edge of ref_clk (ps) | 228 | 163 |

The code changed on the falling edge never reaches the rising edge, so the dither cell needed no
change.

### Size and run cost

| Block | Transistors before | Transistors now |
|---|---|---|
| nbc_pfd | 106 | 204 (calibration flops and multiplexers, fb_clk buffer) |
| nbc_tdc | 1211 | 751 |
| Together | 1317 | 955 |

A run of six cycles across the chain (STEP_DELTAS) was made with the blocks before and after this
change, side by side at tt on the same loaded machine (runs/tdc/timing, the new blocks still with
`sg13g2_buf_4` on `up` and `dn`, which has the same device count): 79.8 ms a step before
(2003 steps, 160 s) and 61.8 ms a step after (2019 steps, 125 s), 23% less. The per-step cost follows
the device count, and the deck's bench buffers and sources are the same in both.

`characterise` (four cycles) took 72 to 92 s of analysis at the three corners and `tdc_step` (two
cycles) 43 to 60 s of CPU, at 60 to 74 ms a step on the loaded machine. The same runs with the
`sg13g2_buf_4` design, at 48 to 51 ms a step, took 59 to 60 s and 45 to 56 s (runs/tdc/buf4), so
`characterise` meets one CPU-minute only on a lightly loaded machine.

## Running

```
python3 bench/tdc.py --corner tt             # characterise: step, span, zero offset, currents
python3 bench/tdc.py --corner tt --transfer  # decoded error over +-3 steps
python3 bench/tdc.py --corner tt --cal       # calibration reads against the I period
python3 bench/tdc.py --corner tt --race      # dither code toggled on the falling edge
python3 bench/tdc.py --corner tt --dither    # dither shift of every code
python3 bench/tdc.py --corner tt --step-only
python3 bench/tdc.py --count                 # transistors, needs make netlists
```

`tdc_step(corner, workdir, temp=None)` returns the step in seconds from a run of two cycles, one of
each sign, as the mean stage delay along the chain, and fails unless both counts and signs agree with
it. `characterise(corner, workdir)` returns the figures of the first table, with the zero offset in
steps and the span, from a run of four cycles at ±1/8 and ±3/8 of the nominal step. The decks use
`trtol=1`. With ngspice's default the stage delays scattered by a third (see the failure note on
transient accuracy).
