# nostrobeclock datasheet

nostrobeclock is an integer-N all-digital PLL on IHP SG13G2. A three-stage npn13G2 ring DCO runs
at 2.8 or 3.2 GHz from a 100 MHz reference, a CML toggle flip-flop divides it into the 1.4 or
1.6 GHz I clock and its quadrature Q, and a second toggle stage and a TSPC divide-by-7 or 8 bring
the feedback back to 100 MHz. A PFD and a 48-tap inverter-chain TDC measure the phase error for a
PI filter in SystemVerilog.

This is the first cut. Every analog block is transistors, the logic is the PI loop with a fixed
start, and the loop locks at the typical corner. Calibration, the sequencer and the model are not
built yet. Every figure below says where it comes from. All are schematic runs (no block is drawn
yet) or RTL runs; none is from the model, which does not exist yet.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_pad | in | 100 MHz reference from a 50 ohm source |
| clk_i, clk_q | out | 1.4 or 1.6 GHz CMOS clocks into 150 fF, Q a quarter cycle after I |
| vdd, vcc, vss | supply | 1.2 V ±5 %, 2.5 V ±5 %, ground |

In this cut the logic's parameters (mode, preset band and fine code, Kp, Ki) stand in for the
register block, and the analog top (spice/nbc_top.spice) brings the code, dither and TDC buses out
to the logic, which runs as RTL beside it.

## Blocks

| Block | Supply | Contents | Current at tt | Notes |
|---|---|---|---|---|
| nbc_bias | 2.5 V | two ln(8) VT cores (rppd and rsil replica) with start-up | 1.07 mA | doc/dco.md |
| nbc_dco | 2.5 V, codes 1.2 V | three npn13G2 stages with latch tuning, 5-bit cap_cmim bank, 8-bit segmented DAC | 4.4 mA | doc/dco.md |
| nbc_div4 | 2.5 V, outputs 1.2 V | input buffer, TFF1, TFF2 with dummy, three converters | 3.84 mA, 0.64 mA | doc/div4.md |
| nbc_tspc78 | 1.2 V | Johnson counter of TSPC flops with a retiming flop | 43 uA at 800 MHz | doc/cmos_blocks.md |
| nbc_refrx | 1.2 V | Schmitt trigger and taper | 9.6 uA | doc/cmos_blocks.md |
| nbc_pfd | 1.2 V | dither delay, kit-flop PFD with delayed reset | 24 uA | doc/tdc.md |
| nbc_tdc | 1.2 V | 48-tap chain, own 10-transistor capture flops, arbiter, retiming | 187 uA | doc/tdc.md |
| nbc_drv | 1.2 V | four-inverter taper into 150 fF | 0.61 mA each | doc/cmos_blocks.md |

The block currents come from each block's own bench at tt (schematic, the decks named in the block
notes). The divider's bench used a stand-in for its bias currents.

## DCO tuning

Schematic runs of nbc_bias and nbc_dco with nbc_div4 on its route as the ring's load, from the
survey that the loop bench makes at each corner before it closes the loop (bench/loop.py, runs
under `dco/` of the bench's run folder; the figures are from the CI run of the loop bench).

| Band, fine 128 | tt | slow | fast |
|---|---|---|---|
| 0 | 3.931 GHz | 3.202 GHz | 4.808 GHz |
| 4 | 3.571 GHz | 2.916 GHz | 4.372 GHz |
| 8 | 3.189 GHz | 2.609 GHz | 3.909 GHz |
| 12 | 2.937 GHz | 2.403 GHz | 3.606 GHz |
| 16 | 2.609 GHz | 2.136 GHz | 3.204 GHz |
| 20 | 2.433 GHz | 1.990 GHz | 2.994 GHz |
| 24 | 2.242 GHz | 1.833 GHz | 2.763 GHz |
| 28 | 2.109 GHz | 1.722 GHz | 2.603 GHz |
| 31 | 2.042 GHz | 1.666 GHz | 2.497 GHz |

| Fine code | 0 | 64 | 128 | 192 | 255 |
|---|---|---|---|---|---|
| tt, band 8 | 2.901 GHz | 3.041 GHz | 3.189 GHz | 3.347 GHz | 3.514 GHz |
| slow, band 0 | 2.896 GHz | 3.047 GHz | 3.202 GHz | 3.355 GHz | 3.502 GHz |
| fast, band 16 | 2.924 GHz | 3.073 GHz | 3.204 GHz | 3.342 GHz | 3.487 GHz |

3.2 GHz lies at band 8, fine 132.3 at tt, at band 0, fine 127.1 at slow and at band 16, fine
125.9 at fast. The slow corner reaches 3.2 GHz only in its top band, which is the case of DR-2: the
span of the plan (1.8 to 4.6 GHz at typical) is not reached yet, because the ring tops out at
about 4.3 GHz at tt. The fine range of band 8 at tt is 19.3 % of its centre, so the fine LSB is
about 2.4 MHz, above the 1.9 MHz of the plan. doc/plots/dco_tuning_tt.png shows the tuning curves at tt from bench/dco_tuning.py (decks in
runs/dco/tt_b*_f*/), with the ring output on nbc_dco_load, a copy of the divider's input. That load
reads about 0.4 % above the real divider (3.201 against 3.189 GHz at band 8, fine 128). The span
there is 1.854 GHz (band 31, fine 0) to 4.325 GHz (band 0, fine 255).

## Temperature (first evidence for DR-1)

`make dco-temp` (bench/dco_temp.py), band 8 at tt, schematic, with the ring output loaded by
nbc_dco_load (a copy of the divider's input pair and its route). Decks in runs/dco/tt_b8_f*_t*/.

| Temperature | Fine 0 | Fine 128 | Fine 255 | Fine range |
|---|---|---|---|---|
| -40 C | 2.959 GHz | 3.203 GHz | 3.470 GHz | 15.95 % |
| 27 C | 2.911 GHz | 3.201 GHz | 3.528 GHz | 19.28 % |
| 105 C | 2.832 GHz | 3.165 GHz | 3.532 GHz | 22.09 % |

At the centre code the ring drifts by 1.19 % over -40 to 105 C, inside the 3 % budget of the
plan. At fine 0 it drifts 4.36 % and at fine 255 1.74 %. The fine gain changes by about ±16 %
over temperature, outside the ±12 % budget. These are not rows yet. fine_spare comes with the
model bench at every corner.

## Device voltages (first evidence for DR-11)

`make dco-soa` (bench/dco_soa.py), nbc_bias and nbc_dco at tt, schematic, over the last cycles of
a run at each code. Decks in runs/dco/soa_tt_b*_f*/.

| Band, fine | Worst device | Its voltage | Margin | Least HBT Vce margin |
|---|---|---|---|---|
| 0, 0 | band buffer pmos, drain-source | 1.200 V | 120 mV | 496 mV |
| 0, 255 | band buffer pmos, drain-source | 1.200 V | 120 mV | 435 mV |
| 31, 0 | bank switch nmos (xbank1.xm4n), drain-gate | 1.205 V | 115 mV | 500 mV |
| 31, 255 | bank switch nmos (xbank1.xm3p), drain-gate | 1.205 V | 115 mV | 440 mV |

The least margin is 114.7 mV, against the 1.32 V lv MOS limit. Only tt was run. At the fast corner
(1.26 V) the logic devices alone lose 60 mV of that, and the bank switch swing has not been run
there. The divider's own check, made while it was designed, found 1.318 V on a converter output
nmos at fast, 2 mV inside the limit (doc/div4.md), and the driver output reaches 1.298 V at fast
(doc/cmos_blocks.md). The row soa comes with the model bench.

## Closed loop

The loop bench (bench/loop.py) runs at each corner inside `signoff run`. It surveys the DCO with
the divider as its load, reads the TDC step from a six-cycle transistor run, finds the preset band
and code for 3.2 GHz (mode 1), sets Kp and Ki of the plan from the measured fine gain and TDC step
(fc = 0.70 MHz, fz = fc/3), and then makes two runs in parallel. Figures from the CI run, run
folders `build/signoff/nostrobeclock/spec/loop/CORNER/`, all schematic.

| Figure | tt | slow | fast |
|---|---|---|---|
| TDC step (tdc/) | 33.45 ps | 48.63 ps | 24.09 ps |
| Preset band, fine code | 8, 132.31 | 0, 127.13 | 16, 125.91 |
| G (TDC steps a code a cycle) | 0.224 | 0.154 | 0.273 |
| Kp, Ki (codes a step) | 0.197, 0.00288 | 0.285, 0.00418 | 0.161, 0.00236 |
| Whole deck DCO at the preset (transistor/pre.spice) | 3.2014 GHz | 3.2027 GHz | no operating point |
| Settling run: error at the first closed-loop edge | 226 ps | 222 ps | 250 ps |
| Settling run: cycles to within 3 TDC steps | 18 | 12 | 57 |
| Settling run: error over the last 20 cycles, mean and span | -8.0 ps, 10.7 ps | 3.4 ps, 14.8 ps | -19.3 ps, 30.4 ps |
| Settling run: locked (settle/settle.spice) | yes | yes | no |
| Ten cycles: feedback less reference edges (transistor/ten.spice) | 0 | 0 | no figure |
| Ten cycles: error at the PFD, first to last | -350 to -260 ps | -513 to -368 ps | no figure |
| Ten cycles: fine code against the preset | 130 to 131 against 132.31 | 124 to 125 against 127.13 | no figure |
| Ten cycles: correction of the right sign | every cycle | every cycle | no figure |
| Power, both supplies, over the ten cycles | 27.0 mW | 25.4 mW | no figure |

The settling run has a behavioural DCO (XSPICE d_osc on the surveyed curve of the chosen band) and
divider (d_fdiv by 32), with the receiver, PFD, TDC and retiming on transistors and the RTL in
d_cosim. It starts the feedback three quarters of a DCO period late at the edge where the loop
closes, and runs 60 reference cycles. It counts as locked when the TDC reads within 3 steps on
each of the last 20 cycles, the phase at the PFD inputs moves by no more than 6 steps over them,
and the band never changes. The fast run's figures come from reading its settle.txt after the run,
because the bench stopped on the whole deck's operating point before printing them.

The ten cycles of the whole transistor deck start with the feedback 10 TDC steps off, in the
direction the DCO drifts at its preset code, so the needed correction keeps its sign. A first run
with the reference held low finds where the feedback edges fall.

At fast, the whole deck finds no operating point with either integration method. The bias core's
npn13G2 (xtop.xbias.xqa1) stops the transient operating point at its first time point. The DCO
with the divider alone converges there. This is the open item of transistor_count and
transistor_sign.

The full transistor settling run (`make loop-full CYCLES=12`, the whole deck from three quarters
of a DCO period at tt, runs/loop/full12_tt/full/full.spice, schematic) ran 12 judged reference
cycles in 2167 s at 76.5 ms a step, after a 445 s first run
(43 CPU-minutes in all). The phase error at the PFD went 219, 205, 179, 156, 134, 117, 105, 81, 64, 52, 47, 36 ps,
with the fine code at 134, 134, 134, 133, 133, 134, 133, 133, 132, 133, 133, 133 against the preset 132.31. It was within 3 TDC steps from cycle 7 on, but twelve cycles are too few to show a held lock, so it is not counted as locked. A 40-cycle run
was started first and stopped unfinished after about 70 CPU-minutes, to leave the machine to CI.

## Run time (DR-5)

Measured in the CI run (ngspice's own usage report of each run, one thread a run, 8 cores shared
by three corners and a fourth run outside CI). The whole deck has about 1,700 MOS devices (1,211 in
the TDC) and 90 HBTs.

| Run at tt | Simulated | Steps | ms a step | Wall time |
|---|---|---|---|---|
| Whole transistor deck, first 34 ns (transistor/pre.spice) | 34 ns | 5,623 | 90.1 | 513 s |
| Whole transistor deck, ten cycles (transistor/ten.spice) | 150 ns | 25,095 | 84.4 | 2,123 s |
| Settling run, 60 cycles (settle/settle.spice) | about 600 ns | 18,761 | 75.8 | 1,429 s |

The first 20 ns of the whole deck took about 300 s (3,300 steps at 90 ms). On a quiet machine the
same deck ran at 79 ms a step (runs/loop/try/a/transistor/pre.spice). The TDC sets the cost of
both runs: the settling run, which has no analog oscillator, takes as long a step as the whole
deck.

| CPU per CI run | CPU-minutes |
|---|---|
| Loop bench at tt (survey, TDC step, settling run, ten cycles) | 81.9 |
| Loop bench at slow | 75.2 |
| Loop bench at fast (stopped at the whole deck's operating point) | about 40 |
| Build and pytest | about 1 |
| Total | about 200, 55 minutes of wall time on 8 cores |

The spec check took 3,006 s of the CI run. On a 2-core machine the three corners would take about
two hours, over CI's limit, so a later step must shorten the TDC's cost in these runs.
