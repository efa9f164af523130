# nostrobeclock datasheet

nostrobeclock is an integer-N all-digital PLL on IHP SG13G2. A three-stage npn13G2 ring DCO runs
at 2.8 or 3.2 GHz from a 100 MHz reference, a CML toggle flip-flop divides it into the 1.4 or
1.6 GHz I clock and its quadrature Q, and a second toggle stage and a TSPC divide-by-7 or 8 bring
the feedback back to 100 MHz. A PFD with a dithered reference and a 48-tap inverter-chain TDC
measure the phase error for a calibrating PI loop in SystemVerilog.

The divider nbc_div4 is drawn, and every bench runs its extracted netlist (capacitance only).
Every other analog block is a schematic with estimated wire loads. Each figure below says whether
it comes from an extracted layout, a schematic transistor run, the RTL, or the model, and names
its run. Figures marked "CI run" come from `signoff run signoff/nostrobeclock.toml` in CI, whose run
folders are `build/signoff/nostrobeclock/spec/BENCH/CORNER/`.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_pad | in | 100 MHz reference from a 50 ohm source |
| rst_n | in | asynchronous reset, released synchronously to the reference |
| reg_wr, reg_addr[2:0], reg_wdata[15:0] | in | register write, sampled on the rising reference edge |
| reg_rdata[15:0] | out | readback of the addressed register |
| clk_i, clk_q | out | 1.4 or 1.6 GHz CMOS clocks into 150 fF, Q a quarter cycle after I |
| lock, lol | out | lock, and loss of lock from the feedback-clock watchdog |
| vdd, vcc, vss | supply | 1.2 V ±5 %, 2.5 V ±5 %, ground |

## Registers

| Address | Register | Contents |
|---|---|---|
| 0 | CTRL | start (bit 0), mode (bit 1: 0 for N = 28, 1 for N = 32, taken from the first write with start), hold (bit 2) |
| 1 | STATUS | lock, lol, band_fail, slip (sticky until read), sequencer state (7:4), locked once, cal_fail, fail_step |
| 2 | BAND | band in use (4:0), window low (9:5) and high (14:10), 0 and 31 after reset |
| 3 | FINE | fine code, 8.6 |
| 4 | TRIM_GAIN | measured fine gain G in TDC steps per code per reference cycle, 4.12 |
| 5 | TRIM_TDC | TDC steps per DCO period, in eighths |
| 6, 7 | reserved | read 0, writes ignored |

The bit fields, the sequencer states and the calibration bounds are in doc/logic.md.

## Start-up

When both supplies ramp from 0 V, release reset at least 2 us after they are within range. The bias
lines of the ring are filtered against noise, and a fast charge bypasses the filters until a timer
releases them. After a sag in which vcc stays partly up the fast charge does not run again, so the
filtered bias lines settle on their own time constant (272 kohm into 5.4 pF) and the 2 us rule
does not hold. Every
bias output is within 1 % of its final current by 2.05 us from the start of a 1 us supply ramp at
every corner and crossing, and by 0.6 us after the end of 10 to 100 us ramps (schematic,
bench/dco_startup.py, runs/bias/startup_CORNER, doc/dco.md). Then write the band window if the SoC uses one, and CTRL with
start and the mode. The sequence runs on its own:

| Step | Cycles (RTL testbench, tt figures) |
|---|---|
| Bias, DCO and dividers settle | 100 |
| Band search, five steps of 4 settling and 64 counted cycles | 340 |
| Frequency preset from two 128-cycle counts, 64 reads of the I period meanwhile | 334 |
| Loop closed with acquisition gains, band centring, gain trim, settling, 64 clean cycles | about 580 |

Lock came 13.5 us after the start write in the RTL testbench (runs/logic/tb), and at most 14.68,
14.80 and 14.84 us from reset release at tt, slow and fast in the model with the RTL, over 21
starts at each of -40, 27 and 105 C in both modes, with the fine DAC's code-change kick measured at
each corner (the model bench in the CI run of e379d8c, build/signoff/nostrobeclock/spec/model/CORNER).
A target beyond the DCO's reach, or a band outside the window, sets band_fail; a calibration step
that can't succeed ends in the FAIL state with cal_fail and the step in fail_step. The window after
reset (0 to 31) excludes no band, so band_fail is set only for a target beyond the DCO's reach and
an 80 or 120 MHz reference still locks. A narrower window is taken from BAND read after a lock on a
known-good reference, because the band of a frequency differs by corner (3.2 GHz lies at band 10 at
tt and band 3 at slow), and a window taken from one corner's band can set band_fail on a good
reference at another. The 100 MHz band ±2 catches 80 and 120 MHz at every corner, while ±4 does
not at slow in mode 1, where band 0 reaches 3.84 GHz.

doc/plots/lock_from_reset_tt.png shows one lock from the start write at tt in mode 1 (model with
the RTL, on the packaged tt parameters with their code-change kick, made by `make model-lock` with the example
model/examples/lock_from_reset.py in build/model/lock_tt): lock rises 13.57 us after the start
write.

![Lock from reset at tt, model with RTL](plots/lock_from_reset_tt.png)

Hold freezes the filter and keeps lock. After a hold release, and after the reference returns
from a stop, the loop re-acquires with the band kept. lol rises within 0.12 us of a stopped
reference, and lock never stands beside it.

## Blocks

| Block | Supply | Contents | Notes |
|---|---|---|---|
| nbc_bias | 2.5 V | two ln(8) VT cores (rppd and rsil replica) with start-up, filtered mirror gates for the ring's currents | doc/dco.md |
| nbc_dco | 2.5 V, codes 1.2 V | three npn13G2 stages with latch tuning, 5-bit cap_cmim bank, 8-bit segmented DAC | doc/dco.md |
| nbc_div4 | 2.5 V, outputs 1.2 V | input buffer, TFF1, TFF2 with dummy, three converters, equal calibration taps on I and Q | doc/div4.md |
| nbc_tspc78 | 1.2 V | Johnson counter of TSPC flops with a retiming flop | doc/cmos_blocks.md |
| nbc_refrx | 1.2 V | Schmitt trigger and taper | doc/cmos_blocks.md |
| nbc_pfd | 1.2 V | dither delay, kit-flop PFD with delayed reset, calibration flops on the I tap (204 MOS) | doc/tdc.md |
| nbc_tdc | 1.2 V | 48-tap chain, arbiter and symmetric stop gate, capture flops holding the word, one retiming flop (751 MOS) | doc/tdc.md |
| nbc_drv | 1.2 V | four-inverter taper into 150 fF | doc/cmos_blocks.md |
| nbc_logic | 1.2 V | sequencer, band search, preset, trims, PI with sigma-delta, lock, watchdog, registers (13,114 placed cells, 734 flops, 155,001 um2 after the flow) | doc/logic.md, doc/flow.md |

## DCO tuning

Schematic runs of nbc_bias and nbc_dco with the divider's input as the ring's load, from the model
bench and the kick bench at each corner (signoff sim, build/model-params/CORNER and
runs-s32/kick-CORNER). A toggle between two codes every reference period moves the ring beyond the
two codes' own frequencies by the share of one code's phase in the last three rows.

| Figure | tt | slow | fast |
|---|---|---|---|
| Contiguous coverage | 1.787 to 4.864 GHz | 1.469 to 3.886 GHz | 2.186 to 6.002 GHz |
| Least overlap of adjacent bands | 86.2 % | 85.2 % | 87.1 % |
| Fine spare at the bands of 2.8 and 3.2 GHz, -40 to 105 C | 1071 % | 791 % | 951 % |
| Toggle 63/64 at the band of 3.2 GHz | +5.20 % | +4.46 % | +2.55 % |
| Toggle 127/128 | +4.91 % | +2.46 % | +2.13 % |
| Toggle 191/192 | +2.74 % | +0.81 % | +1.54 % |

From bench/dco.py (doc/dco.md, runs/dco/final/): the band step is 3.30 % at the top and 1.89 % at
the bottom at tt, the fine range at a band's centre is 20 to 27 % over the corners, the worst drift
at a fixed code over -40 to 105 C is 1.46 % at tt, 1.97 % at slow and 1.86 % at fast, and the fine
gain changes by at most ±2.5 %. At slow, 3.4 GHz lies at band 1, code 121, and at fast 2.6 GHz at
band 29, code 130. doc/plots/dco_tuning_tt.png shows the tuning curves at tt.

![DCO tuning curves at tt, schematic](plots/dco_tuning_tt.png)

## TDC

Schematic runs of nbc_pfd and nbc_tdc (bench/tdc.py, runs/tdc/r2/CORNER/ for the step, span and
transfer, runs/tdc/CORNER/ for the dither and calibration runs of the previous trim, doc/tdc.md).

| Figure | tt | slow | fast |
|---|---|---|---|
| Step | 32.90 ps | 46.59 ps | 23.68 ps |
| Span in DCO periods at 2.8 GHz | 4.42 | 6.26 | 3.18 |
| Zero offset | +0.013 step | +0.011 step | +0.016 step |
| Worst decoded error less phase over ±3 steps | 0.189 step | 0.245 step | 0.238 step |
| Wrong signs over ±3 steps | 0 of 24 | 0 of 24 | 0 of 24 |
| Dither edge with the code toggling 0 and 7, against the code held | 0.01 ps | not run | 0.00 ps |
| Calibration read of one I period, worst error | +0.03 step | +0.31 step | +0.56 step |

Removing the per-bit retiming bank brought the TDC from 1,211 to 751 MOS and a six-cycle PFD and
TDC run from 79.8 to 61.8 ms a step under the same load (runs/tdc/timing).

## Divider

nbc_div4 is drawn in Magic (doc/layout.md): 220.3 x 172.3 um, DRC clean in the kit's deck and
matching its schematic in LVS (175 devices, 11 ports), in `signoff run signoff/nbc_div4.toml`.
I and Q are laid out as mirror images, and every bench simulates the extracted netlist
(capacitance only).

![nbc_div4, 220.3 x 172.3 um](plots/layout_div4.png)

Range of correct division, extracted divider driven by a DCO ring stage and loaded by its next
stages, from `signoff sim signoff/nostrobeclock.toml divider --corner CORNER --out
build/signoff/divdcc-divider-CORNER` and `signoff sim signoff/nbc_div4.toml div4 --corner CORNER
--out build/signoff/divdcc-div4-CORNER`, with the converter tails at 0.4 mA. Every run judges
I, Q and the feedback output, and the TSPC at divide by 7 and then by 8 (both modes) in the same
run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest frequency of correct division (divider_low, at most 2.4 GHz) | 1.999 GHz | 2.024 GHz | 2.170 GHz |
| Highest frequency of correct division (divider_high, at least 3.8 GHz) | 4.360 GHz | 3.815 GHz | 4.409 GHz |
| nbc_div4 alone, highest frequency (divides) | 4.360 GHz | 3.812 GHz | 4.410 GHz |
| nbc_div4 power from vcc (2.5 V) at 3.09 to 3.11 GHz | 10.61 mW | 10.37 mW | 10.40 mW |
| nbc_div4 power from vdd (1.2 V) at 3.09 to 3.11 GHz | 1.99 mW | 1.64 mW | 2.11 mW |
| Divider delay, ring to I at 3.2 GHz (model bench, tt) | 58.3 ps | | |

The lowest frequency is the DCO's slowest code at fast and the highest its fastest code at slow,
so at slow the divider is judged at the end of the DCO's reach (3.815 GHz), 15 MHz above the
limit. The power is nbc_div4's own, without ib_cml and ib_conv. The first drawn divider missed
3.8 GHz at slow, because its converters' level shift starved the input pair there
(doc/failures/div4-converter-tail-slow.md); the AC-coupled converter biases the pair at 2/3 of
vdd at every corner. Its tails were doubled to 0.4 mA after the slow-cold crossing, where the
0.2 mA tails left clk_i and clk_q without edges from 3.6 GHz up (doc/failures/div4-converter-cold.md).
That costs 0.44 to 0.77 mW more from vdd than the 1.20 to 1.34 mW of the 0.2 mA tails, and left
the ranges unchanged within 1 MHz.

I/Q skew, Q against I less a quarter cycle at 1.6 GHz at clk_i and clk_q (bench iq_skew, doc/div4.md,
run folders build/signoff/divdcc-iq-CORNER, extracted layout with the 0.4 mA converter tails):

| Figure | tt | slow | fast |
|---|---|---|---|
| Nominal skew (iq_skew_nominal, within ±6 ps) | +2.65 ps | +0.27 ps | +2.24 ps |
| 30 mismatch samples: mean, sigma | +1.74 ps, 5.41 ps | | |
| 30 mismatch samples: least, greatest | -11.22 ps, +11.35 ps | | |
| Mean less and plus 3 sigma (iq_skew, within ±6 ps) | -14.50 ps, +17.98 ps, not met | | |

The CML outputs alone spread by 4.33 ps sigma over the same samples and the converters add 3.17
ps. With the 0.2 mA tails the nominal skew read +0.38, -1.31 and +0.80 ps and the samples a
sigma of 6.86 ps (build/signoff/iqbal-final-CORNER, iqbal-mc5). Duty-cycle loops around the input
buffer and in the converters, added by hand to the extracted netlist and not drawn, gave 3.80 ps
on the same draws in the bench's window, before the buffer loop has settled, and were not
adopted (doc/attempts/iq_skew-4.md). doc/div4.md has every sample, a histogram and
the sensitivity of each device. The spread ahead of the converters comes from offsets in TFF1's
clock path, which change the duty cycle of the clock that the master and slave divide, so a
larger converter can't bring the row within ±6 ps (doc/attempts/iq_skew-1.md to -4.md).

Extracted wiring capacitance of the divider's signal nets (`signoff extract`, total and part to
vss):

| Net | Capacitance | Net | Capacitance |
|---|---|---|---|
| i | 22.03 / 8.23 fF | q | 21.36 / 8.25 fF |
| in | 23.06 / 9.91 fF | qn | 21.90 / 9.52 fF |
| clk_i | 3.88 fF | clk_q | 3.88 fF |

I carries 0.67 fF more than Q on i and 1.16 fF more on in, which is the whole I/Q balance now
that the balance capacitors are gone.

## Loop

Model with the RTL, from block figures of the same corner with the fine DAC's code-change kick
(the model bench in the CI run of e379d8c, build/signoff/nostrobeclock/spec/model/CORNER/model). The
bandwidth and margin are the worst over every pair of trim and run temperatures of -40, 27 and
105 C, measured by modulating the reference phase on the noisy quantised loop.

| Figure | tt | slow | fast |
|---|---|---|---|
| Bandwidth | 1.06 MHz | 1.09 MHz | 1.09 MHz |
| Phase margin | 65.0 deg | 62.3 deg | 65.6 deg |
| Lock from reset release | 14.68 us | 14.80 us | 14.84 us |
| Band changes and lock drops on four 10 ms ramps | 0, 0 | 0, 0 | 0, 0 |
| Reference stopped to lol | 0.111 us | 0.101 us | 0.111 us |
| band_fail right in every range case | yes | yes (runs/integ/range_slow) | yes |

The logic's loop latency is 2.5 reference cycles; the model's full-step probe reads 3.0 cycles in
its own convention (doc/model.md).

## Jitter

An estimate at slow from the ring's impulse sensitivity, .noise at the cycle's bias points, the
bias lines' .noise times their measured frequency gains, the TDC step and the model's measured loop
(signoff sim of the model bench, build/model-params/slow, bench/model_noise.py): 20.47 ps rms over
100 kHz to 50 MHz in mode 0 and 18.01 ps in mode 1, against the limit of 12 ps. The jitter row
fails at slow because the bias lines' noise below 1 MHz passes the loop (signoff/pending); a
white-code estimate, the line's rms spread flat to 50 MHz, understates it. ngspice's devices are silent in a transient, so this is not a
simulated random jitter.

| Source, ps rms | Mode 0, 2.8 GHz | Mode 1, 3.2 GHz |
|---|---|---|
| Bias lines, both together | 18.82 | 16.46 |
| of which the latch line alone | 17.50 | 15.31 |
| of which the input tails alone | 5.29 | 4.63 |
| Ring's own devices | 6.87 | 6.01 |
| TDC quantisation with dither | 3.35 | 3.35 |
| Sigma-delta | 2.56 | 2.44 |
| Reference floor | 0.09 | 0.09 |
| Total | 20.47 | 18.01 |

The bias lines' frequency noise is 749, 313, 145 and 87 Hz/sqrt(Hz) at 0.1, 0.3, 1 and 10 MHz.
Most of its power lies between 100 kHz and 1 MHz, where the loop of about 1 MHz takes little of it
out. At 100 kHz it comes mostly from the gate filters' rhigh resistors and the bias mirrors, and at
1 MHz from the mirror devices and the DAC's reference. Larger gate filters brought the bias lines
down to 11.8 to 15.4 ps, and with larger latch-mirror devices to 10.7 ps (schematic, model
estimate, the attempts notes jitter-5 to jitter-8), but each lost the start-up after a supply
ramp, so the filters stay as they are (doc/dco.md, Noise). The ring reads -85.8 dBc/Hz at 1 MHz
free-running.
doc/plots/phase_noise_slow.png shows the phase noise by source (copied from that run).

![Phase noise by source at slow, model estimate](plots/phase_noise_slow.png)

## Closed loop on transistors

The loop bench (bench/loop.py) fits a behavioural DCO at the corner, then runs ten reference
cycles of the whole transistor deck with the RTL and, beside it once it has placed its reference,
the settling run (behavioural DCO and dividers, transistor receiver, PFD and TDC, RTL in d_cosim)
and the DCO step of the model comparison, one after the other. Last, the model runs from the
same closure as each of the two. Schematic blocks with the extracted divider, from the CI run of
ac49857 (build/signoff/nostrobeclock/spec/loop/CORNER/). At fast the bench stopped in its DCO
survey, whose operating-point deck at band 8, fine 128 stopped on Timestep too small (DR-36, signoff/pending), so
fast has no figure.

| Figure | tt | slow | fast |
|---|---|---|---|
| Settling run start: phase, frequency | 232.2 ps, -1.00 code | 230.7 ps, -1.00 code | no value |
| Inside the lock window from cycle | 7 | 5 | |
| Held 20 cycles: decoded error within | 0.75 step | 0.62 step | |
| Held 20 cycles: phase within, slope | 0.17 step, +0.0015 step a cycle | 0.13 step, +0.0076 | |
| Held 20 cycles: mean code against lock | -0.024 | +0.005 | |
| Locked (lock_typical, lock_corners) | yes | yes | no value |
| Ten cycles: feedback less reference edges | 0 | 0 | no value |
| Ten cycles: decoded sign and code move right on every cycle | yes | yes | no value |
| Whole deck against the fitted curve at the preset | -0.15 code | -0.25 code | |
| Power over the ten cycles, both supplies | 29.12 mW | 27.02 mW | |
| Model against the settling run | 13.8 % | 18.7 % | |
| Model against the ten cycles | 4.1 % | 7.4 % | |
| model_match (worst of the two, at most 20 %) | 13.78 % | 18.69 % | no value |

The settling run starts with a frequency error of one fine code in the direction that the whole
deck differs from the fitted curve, and runs 80 cycles: 50 in the acquisition gear, 10 tracking
cycles and 20 held cycles. The logic's gear counter starts at 50 rather than the 100 after a real
closure, because the model from the same closure is within a step of lock after about 30 cycles.
The ten cycles start with the feedback two TDC steps early, from a preset above the fitted lock
code by the filter's answer to that error, so the first update brings the code to lock and the
phase holds near two steps. In signoff sim runs of the loop bench at tt and fast
(build/signoff/loopsign-tt and loopsign-fast) and a run of the ten cycles alone at slow, the
phase stayed within -1.84 to -2.39 steps and every sign and code move was right
(doc/attempts/transistor_sign-1.md). doc/plots/lock_transient_tt.png
shows the settling run at tt with the model's phase (a loop bench run at tt of the same circuits).

![Settling run at tt, transistors with the RTL, and the model](plots/lock_transient_tt.png)

The model comparison builds the logic with the same presets, gains and gear under cocotb, gives
the model's plant the fitted DCO line at the preset code moved by the same frequency error and the
bench's TDC step, and places the feedback edge the same number of steps off at the same edge after
the release. The figure is the rms difference of the per-cycle phase at the PFD over the rms of the
run's phase. At tt the whole deck's step from code 128 to 129 reads about 3.9 MHz with a slow
settling part, against 3.06 MHz for the DCO alone, and within two steps of lock that difference is
as large as the response (doc/attempts/model_match-3.md).

For the ten cycles the bench reads the whole deck's offset from its feedback periods over the
three sync cycles, where the code still sits at the preset. The period read for the placement
comes 5 ns after the operating point, while the ring is still settling, and at tt it reads about
70 ppm slow of the sync cycles (doc/attempts/model_match-4.md).

The DCO's answer to a fine-code step is not in a static table: after one code up the ring
overshoots, after one code down it first runs faster than at the higher code, and both leave a
tail of a tenth to a third of a code for tens of nanoseconds. The loop bench runs the DCO alone
with its code stepping from the lower bus code around the preset to the next and back (10, 50 and
80 ns), and the model's DCO for the ten cycles takes the two settled frequencies and the decaying
modes of each direction from it (doc/model.md, doc/attempts/model_match-5.md). The step run cost
4.92 and 5.62 CPU-minutes at tt and slow in the CI run.

## Logic

nbc_logic goes through the stock OpenROAD flow on ihp-sg13g2 (doc/flow.md). Routed logic, from the
signoff sim run of the flow bench in build/signoff/flowsmall-flow:

| Figure | Value |
|---|---|
| Setup slack, slow Liberty, 5% derate | +0.325 ns |
| Hold slack, fast Liberty, 5% derate | +0.095 ns |
| Violations after detailed routing | 0 |
| Cell area, die | 155,001 um2 on a 626.3 um square die |
| Cells | 13,114 without fill (734 flops) |
| Power from activity at the slow and fast Liberty | 24.1 mW, 37.0 mW |
| CPU of the flow bench | 25.7 CPU-minutes |

The power is the flow's `report_power` with the switching activity of an RTL simulation, lock from
reset and tracking for 40 us in each mode. The activity is given to the registers and inputs by
their RTL names, and OpenSTA propagates it through the gates between them, which for the
multipliers and adders is an upper estimate. The registers and the clock tree alone take 8.0 mW at
slow and 12.2 mW at fast. There is no typical corner in the flow.

| Power budget | Supply | Power |
|---|---|---|
| Transistor blocks, whole deck over ten cycles at tt (loop bench, CI run of ac49857) | 1.2 V and 2.5 V | 29.12 mW |
| Logic, flow at the fast Liberty, activity of lock from reset and tracking | 1.2 V | 37.0 mW |
| Total | | 66.1 mW |

The power row of the specification holds the transistor blocks alone (29.12 mW against 50 mW). With
the logic beside it the total is above 50 mW, and the logic alone is far above the plan's 2.4 mW.
Its registers and clock tree run every reference cycle, although in lock most registers hold, so
clock gating of the sequencer's registers is the first step toward the plan.

## Device voltages

The model bench checks every device of the analog blocks over a cycle at band 0 and 31 and fine 0
and 255, and the PFD and TDC in the TDC bench's deck. The least margin against the kit's 1.32 V is
negative at every corner: -191 mV at tt, -120 mV at slow and -256 mV at fast, on the TDC's capture
clock gate, whose upper nmos xtdc.xboth.xmn4 holds 1.511, 1.440 and 1.576 V from drain to source
after the reset (schematic, CI run, build/signoff/nostrobeclock/spec/model/CORNER/tdc/offset.spice).
The blocks that the ring drives keep +23 mV at tt and +112 mV at slow, and at fast a TSPC flop's
xm3 reaches 1.365 V (-45 mV, soa/soa_b0_f255.spice of the same run). The ring and bias alone keep
113.5 mV at tt, 170.7 mV at slow and 55.3 mV at fast (bench/dco_soa.py, runs/dco/final/). The
attempts so far are in doc/attempts/soa-1 to soa-9.

## Crossings

Each block's shortest bench was run once outside CI where the specification's ranges cross:
slow models at -40 C (slow-cold), fast models at 105 C on the low supplies of 1.14 and 2.375 V
(fast-hot-low), and the passives on the other side of the transistors (slow-passives-fast,
fast-passives-slow). The benches take these as corner names (bench/spice.py). All figures are
schematic except the two rows of the extracted divider.

| Block and figure | slow-cold | fast-hot-low | slow-passives-fast | fast-passives-slow |
|---|---|---|---|---|
| Bias: all outputs within 1 % from a 1 us ramp | 1.91 us | 1.52 us | 1.74 us | 1.58 us |
| Divider: divides over 2.0 to 4.4 GHz | yes | yes | yes | yes |
| Extracted divider with nbc_bias: range of correct division (GHz) | 2.012 to 3.956 | 2.183 to 4.368 | 2.062 to 4.139, clk_i and clk_q dead at 5.020 | 1.514 to 4.459 |
| Extracted divider: nbc_div4 power from vcc / vdd at the middle point | 7.30 / 1.48 mW | 13.60 / 2.11 mW | 12.61 / 1.80 mW | 8.58 / 1.84 mW |
| Divider: I/Q skew near 3.2 GHz, worst | -2.78 ps | -1.04 ps | 0.98 ps | -1.27 ps |
| TSPC: divides by 7 and 8, worst lv voltage | yes, 1.274 V | yes, 1.236 V | yes, 1.258 V | yes, 1.358 V |
| Receiver: delay rise/fall, worst lv voltage | 293/291 ps, 1.231 V | 199/190 ps, 1.177 V | 288/285 ps, 1.208 V | 171/166 ps, 1.306 V |
| Driver: worst lv voltage | 1.206 V | 1.178 V | 1.195 V | 1.307 V |
| TDC: step | 46.48 ps | 30.02 ps | 46.03 ps | 24.10 ps |
| TDC: zero offset, worst window | +0.011, -0.183 step | +0.014, -0.228 step | +0.011, -0.166 step | +0.016, +0.272 step |
| TDC: wrong signs | 0 | 0 | 0 | 0 |

Runs: runs/bias/startup_CROSSING (bench/dco_startup.py), runs/div4/div4_CROSSING_c* (bench/div4.py
with its stand-in bias), build/crossings/div4-CROSSING (bench/divider.py --block div4 on the
extracted divider with the 0.4 mA converter tails, SIGNOFF_NETLIST set to the schematic blocks and
the extracted nbc_div4, the two rows of extracted layout), runs/cmos/CROSSING (bench/cmos.py), runs/tdcx/CROSSING (bench/tdc.py
--transfer). The DCO was run at the cold and hot crossings earlier (doc/dco.md).

Every block works at every crossing. The TSPC's worst device reads 1.358 V at fast-passives-slow,
as at fast (the soa row). The TDC's worst window reads +0.272 step at fast-passives-slow, where
the limit at the corners is 0.25.

The extracted divider divides over 2.4 to 3.8 GHz at every crossing. It needed a mend first. With 0.2 mA converter tails, clk_i and clk_q had
no edges at slow-cold from 3.6 GHz up while fb divided, and the highest right point was 3.369 GHz
(doc/failures/div4-converter-cold.md). The tails are now 0.4 mA and the first inverter's NMOS
2/0.13 um, and the crossing divides up to the DCO's fastest code at 3.956 GHz. At
slow-passives-fast the bench had found no operating point at its retargeted middle point, a
numerical failure of Newton from rest at that one code, and it now runs such a point again with
a larger gmin (doc/failures/divider-bench-operating-point.md). There the DCO's fastest code
runs at 5.020 GHz, beyond the range of 2.0 to 4.4 GHz that the bench is built for, and clk_i and
clk_q give no edges at it while fb divides. The highest point run that is right is 4.139 GHz,
and the range between was not run.

## Run time

CPU-minutes of each bench and corner in the CI run of ac49857 (`CI=true .ci/run` on a fresh clone
with an empty HOME, signoff run on an 8-core machine with up to eight bench runs at once, at a
load of 3 to 11), as each bench prints them. This machine ran the same decks at about twice the
CPU of the CI runs before it: the kick bench at tt took 5.53 CPU-minutes alone at a load of 1.7
(signoff sim, runs-s35/speed-kick.log), against 2.95 in the CI run of 883240a.

| Bench | tt | slow | fast |
|---|---|---|---|
| model (block measurements and model) | 17.57 | 24.81 | 18.59 |
| kick | 6.38 | 6.48 | 7.98 |
| loop, whole bench | 70.4 (39.9 minutes) | 70.9 (42.2 minutes) | stopped in the DCO survey after 4.5 minutes (DR-36), no CPU line |
| loop: fits | 8.22 | 9.68 | |
| loop: ten whole-deck cycles | 32.20 (26,261 steps, 73.5 ms a step) | 30.79 (25,548 steps, 72.1 ms) | |
| loop: settling run, 80 cycles | 24.55 (25,105 steps, 58.6 ms a step) | 24.22 (24,519 steps, 59.1 ms) | |
| loop: DCO step for the model comparison | 4.92 | 5.62 | |
| divider | 4.43 | 4.19 | 5.13 |
| iq_skew, nominal | 0.93 | 1.39 | 1.22 |
| iq_skew, 30 mismatch samples | 29.19 in all | | |
| fault bias_replica_rppd (model bench) | 17.60 | 24.96 | 10.92 (block measurements; no band holds 2.8 GHz, so the model was not run) |

The loop bench runs the settling run and the DCO step, one after the other, beside the whole deck
once the whole deck has placed its reference, so its time is the fits and the whole deck: 39.9 and 42.2 minutes
against the 60-minute time-out of signoff/nostrobeclock.toml. The whole CI run took 77.4
minutes. The whole machine, read from /proc/stat over the run, was busy for 351.9 CPU-minutes
with nothing else running, against the 200 that a CI run may spend (signoff/pending, cpu-ci). The
tests took 134 s. The loop bench is not within its plan of 20 a corner: the whole deck's ten
cycles need about 26,000 steps at 50 steps a DCO cycle, and every step evaluates every device. The
flow bench (25.7 CPU-minutes, and 0.50 for the logic bench, signoff sim,
build/signoff/flowsmall-flow and build/signoff/flowsmall-logic) is not in the CI run.
