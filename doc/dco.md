# DCO and its bias

The DCO is a three-stage differential ring of npn13G2 stages on 250 ohm rsil loads. Each stage has
an input pair on a 1 mA tail and a cross-coupled latch pair whose tail runs from about 45 to 460 uA
over code, corner and temperature. Both tails are npn13G2 mirror outputs degenerated in rppd. A 10
k bleed from vcc into the latch tail's 1.6 k emitter resistor keeps its drop between 0.36 and 1.0 V
over that 10:1 range of current, and the latch reference diode has the same bleed at a quarter of
the current, so the 4:1 mirror ratio holds. The latch pair's negative conductance slows the stage,
so the latch current sets the frequency: less latch current, higher frequency. Stage 1 drives the
divider, and stages 2 and 3 carry a copy of the divider's input pair (nbc_dco_load) so that the
three stages see the same load.

## Band bank

Each side of every stage has a 5-bit binary cap_cmim bank switched to vss by sg13_lv_nmos
(1.5 um per unit of capacitance). An open switch node is held at the off level through one 150 k
rhigh. The off level of each bit is a line at half of vdd, made by a 300 k/300 k divider on the
inverted band bit in nbc_dco_bandbuf and shared by the three banks. When the bit is on the line
sits at 0 V, so no current flows through the node resistors, and an open switch sees its drain
swing around 0.6 V.

The node-side parasitic of the resistor, the wire and the switch drain does not shrink with the
bit, so an open LSB keeps a larger share of its capacitor than an open MSB. The capacitors are
sized from an AC run of one bank side at 3 GHz (runs/dco/exp/bankac2_tt/ac.spice) so that every
bit adds the same capacitance per unit:

| Bit | Capacitor | Switch | Added per unit at tt (AC) |
|---|---|---|---|
| 0 | 10.3 fF | 1 x 1.5 um | 7.26 fF |
| 1 | 18.4 fF | 2 x 1.5 um | 7.05 fF |
| 2 | 34.7 fF | 4 x 1.5 um | 7.03 fF |
| 3 | 67.3 fF | 8 x 1.5 um | 7.01 fF |
| 4 | 132.5 fF | 16 x 1.5 um | 7.00 fF |

Bit 0 is set 3.5 % above the others in the AC run, because in oscillation it came out about that
much weaker than in the AC run. At slow and fast the bits stay within 3.4 % of each other in the
same AC run (runs/dco/exp/bankac2_slow/, bankac2_fast/). One bank side reads 48 fF with every bit
open and 266 fF with every bit closed. A fixed 88 fF cap_cmim on each ring node completes the band
plan.

The first bank held each switch node with two 300 k rhigh resistors to its own divider. Their
node-side parasitic (about 4.7 fF each) left 66 fF on every ring node with the bank open, which
capped the ring at 4.33 GHz at tt and made the LSB step half the size of the MSB's per unit (band 7
to 8 stepped 6.7 %).

## Fine DAC

The fine code sinks current from the latch reference diode (nbc_dco_ref), which the three latch
tails mirror at 4:1. An hv NMOS cascode with its gate on vdd (MC) keeps the DAC's own nodes below
0.65 V, and its source is the DAC's sink node. Fine code up takes more current out of the latch
reference and raises the frequency.

The DAC has eight binary segments of sg13_lv_nmos unit sources, 0.175 uA each from ib_fine (7 uA)
into a 40-unit diode, so fine7 has 128 units and fine0 one. Every segment conducts all the time.
Two equal switches steer it either into the sink or into a dump node, and a follower (40/0.3 um)
driven by a two-stage amplifier holds the dump at the sink's level, within 0.9 mV of it. A
code change then moves current between two nodes at the same voltage, so no segment node has to
be recharged from the latch reference. The switches are sized so that each drops about 25 mV at
its segment's current. One unit always flows into the sink and 16 into the dump, so the cascode
and the follower both conduct at fine 0 and 255. That unit offsets every code by one LSB.

Each bit has its own driver (nbc_dco_finedrv), a pass gate and two inverters to the sink switch
and three inverters to the dump switch. A weak pull-up in the middle inverter of each path delays
the falling gate by about 0.2 ns, so the closing switch conducts before the opening one lets go.
The switch gates still couple charge into the sink and the dump at every change. Equal 0.3 pF
cap_cmim capacitors on both nodes, large against the switches, make that charge split the same way
at every code, so the charge of a change and of its return cancel.

The amplifier's PMOS pair (8/1 um) sees the sink between 0.28 V (fine 255, slow) and 0.62 V
(fine 0, fast). The pair, its tail and the NMOS mirror are wide and short so that the tail stays in
saturation at the slow corner's 1.14 V. The levels below are from a DC sweep of nbc_bias and
nbc_dco over the fine code at band 0 (runs-int/dbg/sweep_CORNER.spice).

| Figure (schematic, DC at fine 0 to 255) | tt | slow, 105 C | fast |
|---|---|---|---|
| Sink level | 0.354 to 0.566 V | 0.280 to 0.530 V | 0.439 to 0.623 V |
| Dump below sink | 0.41 to 0.86 mV | 0.22 to 0.78 mV | 0.52 to 0.83 mV |

The amplifier draws 16.8 uA from vdd. Its second stage has 4.2 uA, so a change that moves much of
the DAC between sink and dump at once makes it slew. A step from fine 255 to 127 at tt (128 units
into the dump, the DAC alone on an ideal cascode drain, runs-int/dbg/stab_w.spice) pulled the dump
0.24 V below the sink, and it took about 30 ns to come back. A
further change inside that time moves a segment node that is off the sink's level into the sink,
and kicks the ring. The loop changes the code by a few units a cycle in lock, where this does not
arise.

The DAC unit is two thirds PTAT over the rsil replica and one third PTAT over rppd. A unit from the
rppd core alone made the fine range grow from 16 % cold to 22 % hot, and one from the rsil core
alone let it shrink by 13 % from 27 to 105 C at slow. The mix holds the fine gain within ±2.5 %.

## Bias

nbc_bias contains two ln(8) VT cores of npn13G2 with hv PMOS mirrors, each with a start-up that
injects current while a copy of the core current is missing. Core A runs on rppd (25 uA, constant
gm) and gives ib_tail, ib_cml and ib_conv. Core B runs on an rsil replica of 4.16 ring loads
(52 uA). The latch reference is 3.58 I_B over rsil less 4.15 I_A over rppd, so the latch tail falls
as the rsil loads rise with temperature and the ring frequency holds.

| Port | Block | Current at 27 C (tt) | Terminated in |
|---|---|---|---|
| ib_cml | nbc_bias to nbc_div4 | 100 uA, from vcc | nbc_div4's own diode |
| ib_conv | nbc_bias to nbc_div4 | 100 uA, from vcc | nbc_div4's own diode, below 1.2 V |
| ib_tail | nbc_bias to nbc_dco | 125 uA, PTAT over rppd | npn diode at 1.27 V, mirrored 8:1 to each input tail |
| ib_latch | nbc_bias to nbc_dco | 88 uA at fine 0, rsil PTAT less rppd PTAT | npn diode, mirrored 4:1 to each latch tail |
| ib_fine | nbc_bias to nbc_dco | 7 uA, 4.6 from core B and 2.4 from core A | lv NMOS diode, 1/40 is the DAC unit |

The tail, latch and fine outputs (MOT, MOL, MOF, MOS through the NMOS mirror MNS1/MNS2, and
MOFA) take their gates from filtered copies of the core lines: 272 k of rhigh into 5.4 pF of
cap_cmim, returned to vcc on the PMOS lines and to vss on the NMOS mirror line. The pole sits near
100 kHz at tt. Without it the core noise reached the latch reference through mirror gains of 3.6
and 4.2, and the latch line carried 0.85 fine codes rms over 100 kHz to 50 MHz. MOS itself stays
on the core line, so the subtracted half of the latch reference passes one pole, not two, and the
two halves settle together at power-up. The input tails are filtered as well because core A's
noise reached the ring through the tails and, with the opposite sign, through the latch line, and
filtering only one of them left the other uncancelled. ib_cml and ib_conv stay on the core line.
The filters sit on bias lines that never switch, so the fine DAC's own segments are not slowed.

The filters would hold the outputs back at power-up, because each filter cap starts at the rail and
its charging current flows out of the core's diode node and pulls the core low until the cap is
charged. A fast charge therefore shorts the three filter resistors (RFA, RFB, RFN) while the bias
starts. Each resistor has a complementary pair of 2 um by 0.5 um hv switches across it, the NMOS on
fc and the PMOS on fcb. Both switches are on from the supply ramp. Two 0.5 um by 5 um PMOS in
series, one on each core line (MTA, MTB), charge the 0.12 pF timer cap tmr with 0.09 to 0.15 uA, so
the timer runs only once both cores conduct. When tmr passes the threshold of MI1P, fc falls
through the weak MI1N into 0.2 pF, and then fcb rises through the weak MI2P into its own 0.2 pF.
Each gate takes about 0.3 us to move, so the switch charge barely moves the lines (see the failure
note on the fast-charge release). tmr, fc and fcb sit at the rails afterwards and draw no current.

Once released, each switch has its gate at a rail and both ends at the same voltage, so it
carries no current and the filter keeps its pole. Only junction leakage remains. At the end of the
start-up run the offset across each filter resistor is at most 0.40 uV (slow, 105 C), and the
output currents are those of the bias without the fast charge to four digits at every corner and
crossing. The noise at the DCO's tail, latch and fine reference nodes (.noise from 1 kHz to
100 MHz at the operating point) is within 0.03 % of that of the bias without the switches at
every frequency, at tt, slow and fast-hot-low (runs/bias/noise/CORNER_new/ against
CORNER_base/), so the filter corner has not moved.

A supply sag that leaves vcc partly up also leaves tmr charged, so the fast charge does not run
again when vcc returns, and the filtered lines recover on their own time constant of 272 kohm
into 5.4 pF. A full dip to 0 V starts the fast charge again, as every ramp from 0 V does. The 2 us
release rule (see Bias start-up and supply below) therefore holds for ramps from 0 V only.

Decks that hold the bias find their operating point by gmin stepping at tt, slow, fast and
fast-hot-low. The DCO point deck (band 8, fine 0) took 143 to 822 Newton iterations from the
schematic (runs/biasop/summary.txt). No node of the bias lacks a DC path. At slow, fast and
fast-hot-low the kit's npn13G2 and hv PMOS models fail the direct solve from zero in decks of one
or two devices, and the DCO fed from ideal sources fails it too, so no change inside the bias can
remove the fallback there. At tt the DCO alone converges directly, but with the bias whether
Newton lands directly changed with unrelated small edits, so the bias was left as it is (see the
failure note on the bias operating point).

Port order: nbc_bias is `vcc vdd vss ib_cml ib_conv ib_tail ib_latch ib_fine`, and nbc_dco is
`vcc vdd vss ib_tail ib_latch ib_fine band0 .. band4 fine0 .. fine7 outp outn`. The top joins
the three DCO bias nets by name and nothing else may load them.

## Testbench

bench/dco.py runs nbc_bias and nbc_dco with outp/outn on nbc_dco_load (or on nbc_div4 with its
route, `divider=True`) and measures the mean period of the differential output over six cycles
after five. The time step is a 50th of the expected period from a fitted curve at each corner, and
a ring more than 4 % faster than expected is run again with the step from the first run. The
transient starts from the operating point with a 20 ps kick.

A point costs about 3.5 CPU-seconds at tt, 3.2 at slow and 3.9 at fast with one other run beside
it (runs/dco/exp/klu_tt/, klu_slow/, klu_fast/), and 4.2 to 4.6 on average in the band survey, two
at a time on a shared machine and with 16 slow points run twice (625 steps, runs/dco/final/
edges.log). KLU gives the same frequency as the default solver to 10 kHz and saves about 5 %.

Against a 60 ns run at tt, band 10, fine 128, the bench reads 3.2117 GHz where the ring settles at
3.2107 GHz, 0.03 % or a third of a fine LSB high (runs/dco/settle/). The settling we saw is on the
input tail line with its 0.6 pF filter. With nbc_div4 as the load the same run settles within 5 ns
at 3.1987 GHz, 0.37 % below the dummy load. Reaching 3 CPU-seconds would need fewer devices
evaluated each step: in an earlier cut, plain resistors in place of the 40 bank rhigh saved a third
of the run time (runs/dco/exp/abl_*).

The code kick is measured by bench/dco_step.py (`--toggle`) at the band of 3.2 GHz, at each DAC
carry, with the code lines driven through 200 ohm from 50 ps edges. The model bench runs the
127/128 carry, whose response goes into the model, and the kick bench (bench/kick.py) runs 63/64
and 191/192 on bias and DCO alone. The kick bench finds the band of 3.2 GHz as the model bench does,
from the ends of the bands around the calibrated estimate, widened until the best band lies inside.
One run holds the lower code A and one toggles between A and A + 1 every
10 ns, four times from 2 ns in, so it ends at A. Both start from the same operating point and kick
and share their time step. A 12 ns run held at A + 1 gives the one-code step Δf from its phase
against the run at A over 10 ns, which was within 0.3 % of a 100 ns read at tt
(runs-kick-bench/exp1_tt_*). The excess a toggle is the ring phase of the toggling run 10 ns after
its last toggle, less that of the held run and less Δf times the 20 ns spent at A + 1, divided by
four. Phases come from interpolated rising zero crossings of outp - outn. kick_N_pct gives the
excess as a share of Δf times 10 ns, the phase one code moves the ring in a reference period. The
excess frequency of the 127/128 run, less the held run and the static step, is fitted with two
decaying modes per DAC unit switched on, summed over the four changes. The model's
dco.code_kick takes the faster mode, sized to give the measured excess.

| Toggle, excess as a share of one code | tt, band 10 | slow, band 3 | fast, band 18 |
|---|---|---|---|
| 63/64 (kick bench) | +5.20 % | +4.46 % | +2.55 % |
| 127/128 (model bench) | +4.91 % | +2.46 % | +2.13 % |
| 191/192 (kick bench) | +2.74 % | +0.81 % | +1.54 % |

Schematic, signoff sim of the kick bench (runs-s32/kick-CORNER) and the model bench
(runs-s32/model-CORNER) at each corner. A toggle moves the ring by at most 0.0016 DCO cycles
(0.5 ps) beyond the held codes. Each carry takes three runs of about 16,000 steps in all, 50 to 80
CPU-seconds at a load of 6 to 7. At 30 steps a DCO cycle instead of 50 the same runs read up to
3.8 points differently (runs-s32/kick30), so the step stays at 50.

## Measured (schematic)

Every figure in this section is from the schematic, with outp/outn on nbc_dco_load. Band edges
are from runs/dco/final/edges.log (decks in runs/dco/CORNER_bBAND_fFINE/dco.spice), at each
corner's own supplies and temperature.

### Band edges

Frequencies in GHz.

| Band | tt, fine 0 | tt, fine 255 | slow, fine 0 | slow, fine 255 | fast, fine 0 | fast, fine 255 |
|---|---|---|---|---|---|---|
| 0 | 3.890 | 4.871 | 3.190 | 3.892 | 4.713 | 6.009 |
| 1 | 3.757 | 4.725 | 3.087 | 3.788 | 4.551 | 5.822 |
| 2 | 3.632 | 4.579 | 2.986 | 3.678 | 4.400 | 5.640 |
| 3 | 3.513 | 4.444 | 2.893 | 3.580 | 4.256 | 5.470 |
| 4 | 3.399 | 4.305 | 2.799 | 3.471 | 4.120 | 5.299 |
| 5 | 3.293 | 4.183 | 2.714 | 3.380 | 3.991 | 5.146 |
| 6 | 3.194 | 4.063 | 2.633 | 3.288 | 3.873 | 4.999 |
| 7 | 3.098 | 3.952 | 2.556 | 3.204 | 3.758 | 4.860 |
| 8 | 3.009 | 3.836 | 2.482 | 3.110 | 3.651 | 4.719 |
| 9 | 2.923 | 3.735 | 2.412 | 3.033 | 3.548 | 4.594 |
| 10 | 2.844 | 3.637 | 2.347 | 2.956 | 3.453 | 4.475 |
| 11 | 2.766 | 3.544 | 2.283 | 2.885 | 3.360 | 4.360 |
| 12 | 2.695 | 3.453 | 2.223 | 2.811 | 3.274 | 4.249 |
| 13 | 2.624 | 3.368 | 2.165 | 2.745 | 3.190 | 4.144 |
| 14 | 2.559 | 3.287 | 2.111 | 2.681 | 3.112 | 4.046 |
| 15 | 2.495 | 3.209 | 2.058 | 2.619 | 3.035 | 3.950 |
| 16 | 2.439 | 3.133 | 2.012 | 2.556 | 2.967 | 3.857 |
| 17 | 2.380 | 3.061 | 1.963 | 2.500 | 2.897 | 3.769 |
| 18 | 2.326 | 2.993 | 1.918 | 2.445 | 2.833 | 3.687 |
| 19 | 2.272 | 2.927 | 1.873 | 2.393 | 2.768 | 3.606 |
| 20 | 2.224 | 2.864 | 1.833 | 2.341 | 2.710 | 3.530 |
| 21 | 2.174 | 2.803 | 1.792 | 2.292 | 2.650 | 3.455 |
| 22 | 2.129 | 2.746 | 1.754 | 2.246 | 2.596 | 3.385 |
| 23 | 2.083 | 2.689 | 1.716 | 2.200 | 2.541 | 3.316 |
| 24 | 2.043 | 2.636 | 1.683 | 2.157 | 2.493 | 3.251 |
| 25 | 2.001 | 2.583 | 1.648 | 2.115 | 2.442 | 3.187 |
| 26 | 1.962 | 2.534 | 1.615 | 2.074 | 2.396 | 3.127 |
| 27 | 1.923 | 2.485 | 1.583 | 2.035 | 2.349 | 3.067 |
| 28 | 1.888 | 2.440 | 1.554 | 1.997 | 2.307 | 3.012 |
| 29 | 1.851 | 2.394 | 1.523 | 1.960 | 2.263 | 2.956 |
| 30 | 1.818 | 2.351 | 1.495 | 1.925 | 2.223 | 2.904 |
| 31 | 1.784 | 2.308 | 1.467 | 1.890 | 2.182 | 2.852 |

| Figure | tt | slow | fast |
|---|---|---|---|
| Contiguous span | 1.784 to 4.871 GHz | 1.467 to 3.892 GHz | 2.182 to 6.009 GHz |
| Band step at the top (band 0 to 1) | 3.30 % | 3.02 % | 3.37 % |
| Largest band step | 3.30 % | 3.24 % | 3.37 % |
| Band step at the bottom (band 30 to 31) | 1.89 % | 1.90 % | 1.85 % |
| Band step, band 7 to 8 | 2.99 % | 3.02 % | 2.95 % |
| Least overlap of adjacent bands, of the narrower fine range | 86.2 % | 85.3 % | 87.2 % |
| Fine range at the centre (band 0, 16, 31) | 22.4, 24.9, 25.6 % | 19.8, 23.8, 25.2 % | 24.2, 26.1, 26.6 % |
| 2.6 GHz (band, code, measured) | 19, 134, 2.5891 GHz | 11, 141, 2.6049 GHz | 29, 130, 2.5889 GHz |
| 2.8 GHz | 16, 139, 2.7888 GHz | 8, 136, 2.8082 GHz | 25, 128, 2.7871 GHz |
| 3.2 GHz | 10, 121, 3.1902 GHz | 3, 121, 3.2135 GHz | 19, 137, 3.1858 GHz |
| 3.4 GHz | 8, 127, 3.3902 GHz | 1, 121, 3.4166 GHz | 16, 130, 3.3870 GHz |

Band steps and the fine range are taken on the mean of the fine 0 and fine 255 frequencies of a
band. The band and code for each target come from the edges, and that code was then run
(runs/dco/final/targets.log, decks in runs/dco/CORNER_bBAND_fFINE/). At slow, 3.4 GHz lies at
code 121 of band 1, and at fast 2.6 GHz at code 130 of band 29, both well inside the middle
half (64 to 192). The fine LSB at 3.2 GHz is about 3.1 MHz at tt. The curves at tt are in
plots/dco_tuning_tt.png (bench/dco_tuning.py, runs/dco/final/tuning_tt.log).

The DAC is monotonic across its segment boundaries at tt, band 10 (runs/dco/final/dnl_tt.log): codes
62 to 65 step by 2.9, 2.8 and 2.9 MHz, 127 to 128 by 3.1 MHz and 191 to 192 by 3.4 MHz. With one
switch size for every segment, the 64-unit segments dropped twice the voltage of the largest binary
one and the step from 63 to 64 was only 0.7 MHz.

### Temperature

bench/dco_temp.py at the bands that hold 2.8 and 3.2 GHz nearest the centre code at each corner,
fine 0, 128 and 255 at -40, 27 and 105 C with the corner's supplies and models (runs/dco/final/
temp_CORNER.log, decks in runs/dco/CORNER_bBAND_fFINE_tTEMP/). Drift is the spread over the
three temperatures at one code, in % of the 27 C value. The fine gain change is half the spread of
f(255) - f(0) over temperature, in % of its mean.

| Corner | Band | Temperature | Fine 0 (GHz) | Fine 128 (GHz) | Fine 255 (GHz) | Fine range |
|---|---|---|---|---|---|---|
| tt | 10 | -40 C | 2.8255 | 3.1833 | 3.5909 | 24.04 % |
| tt | 10 | 27 C | 2.8440 | 3.2117 | 3.6374 | 24.70 % |
| tt | 10 | 105 C | 2.8284 | 3.2024 | 3.6109 | 24.44 % |
| tt | 10 | drift | 0.65 % | 0.88 % | 1.28 % | gain ±1.80 % |
| tt | 16 | -40 C | 2.4214 | 2.7318 | 3.0869 | 24.36 % |
| tt | 16 | 27 C | 2.4388 | 2.7590 | 3.1326 | 25.15 % |
| tt | 16 | 105 C | 2.4296 | 2.7583 | 3.1266 | 25.27 % |
| tt | 16 | drift | 0.71 % | 0.99 % | 1.46 % | gain ±2.32 % |
| slow | 3 | -40 C | 2.9240 | 3.2532 | 3.6209 | 21.42 % |
| slow | 3 | 27 C | 2.9290 | 3.2688 | 3.6521 | 22.12 % |
| slow | 3 | 105 C | 2.8925 | 3.2327 | 3.5803 | 21.27 % |
| slow | 3 | drift | 1.25 % | 1.10 % | 1.97 % | gain ±2.50 % |
| slow | 8 | -40 C | 2.4949 | 2.7826 | 3.1060 | 21.96 % |
| slow | 8 | 27 C | 2.5037 | 2.8033 | 3.1459 | 22.91 % |
| slow | 8 | 105 C | 2.4817 | 2.7880 | 3.1099 | 22.53 % |
| slow | 8 | drift | 0.88 % | 0.74 % | 1.27 % | gain ±2.48 % |
| fast | 19 | -40 C | 2.7680 | 3.1564 | 3.6062 | 26.56 % |
| fast | 19 | 27 C | 2.7955 | 3.1905 | 3.6573 | 27.01 % |
| fast | 19 | 105 C | 2.7945 | 3.1963 | 3.6661 | 27.27 % |
| fast | 19 | drift | 0.98 % | 1.25 % | 1.64 % | gain ±1.95 % |
| fast | 25 | -40 C | 2.4424 | 2.7871 | 3.1872 | 26.72 % |
| fast | 25 | 27 C | 2.4664 | 2.8173 | 3.2339 | 27.24 % |
| fast | 25 | 105 C | 2.4661 | 2.8241 | 3.2472 | 27.66 % |
| fast | 25 | drift | 0.97 % | 1.31 % | 1.86 % | gain ±2.38 % |

| Corner | Band | Fine spare (least) | Where |
|---|---|---|---|
| tt | 10 | 1337 % | lock at 27 C, end at -40 C |
| tt | 16 | 1142 % | lock at -40 C, end at 105 C |
| slow | 3 | 863 % | lock at 27 C, end at 105 C |
| slow | 8 | 1461 % | lock at 27 C, end at -40 C |
| fast | 19 | 905 % | lock at -40 C, end at 105 C |
| fast | 25 | 867 % | lock at -40 C, end at 105 C |

The fine spare is the reach of the fine code at the end temperature, from f(128) there toward the
frequency held since the lock at f(128) of the lock temperature, less the move needed, in % of the
move. The worst drift at a fixed code is 1.97 % (slow, band 3, fine 255) and the worst fine gain
change ±2.5 % (slow, band 3).

### Device voltages

bench/dco_soa.py over the last seven cycles at band 0 and 31, fine 0 and 255, nbc_bias and nbc_dco
(runs/dco/final/soa_*.log, decks in runs/dco/soa_CORNER_bBAND_fFINE[_tTEMP]/). The last two rows
are crossings: slow models at -40 C and fast models at 105 C, each with its corner's supplies.

| Corner | Least margin | Device | Least lv MOS margin | Least HBT Vce margin |
|---|---|---|---|---|
| tt | 113.5 mV | xdco.xbank2.xm0n (lv NMOS dg 1.206 V, band 31, fine 0) | 114 mV | 497 mV (xdco.xstage2.xqt) |
| slow | 170.7 mV | xdco.xbank3.xm0n (lv NMOS dg 1.149 V, band 31, fine 0) | 171 mV | 370 mV (xdco.xstage2.xql) |
| fast | 55.3 mV | xdco.xbank2.xm0p (lv NMOS dg 1.265 V, band 31, fine 0) | 55 mV | 281 mV (xdco.xstage1.xqt) |
| slow models, -40 C | 175.3 mV | xdco.xbank2.xm0p (lv NMOS dg 1.145 V, band 31, fine 0) | 175 mV | 540 mV (xdco.xstage2.xqt) |
| fast models, 105 C | 49.8 mV | xdco.xbank3.xm0n (lv NMOS dg 1.270 V, band 31, fine 0) | 50 mV | 212 mV (xdco.xstage1.xql) |

The least lv margin is always a closed bank switch, whose gate sits at vdd against a drain a few
mV below 0, so it is set by the supply. hv devices and the supply ramp are not checked.

Operating points at band 8 (runs/dco/headroom/, summary in runs/dco/final/headroom.log) give the
latch tail a drop of 0.37 V at the least (slow, 105 C, fine 255) and 0.99 V at the most (fast,
-40 C, fine 0), where its base sits 0.21 V above its collector. Slow models at -40 C, a crossing,
give 0.35 V there. The input tails keep 0.36 to 0.61 V.

### Bias start-up and supply

bench/dco_startup.py ramps both supplies from zero in 1 us with the DCO's references and fine DAC
as loads and runs 60 us. It gives, for each output, the time from the start of the ramp at which
the current first passes half its final value and the time after which it stays within 1 % of it,
with the release of the fast charge (fc through half the supply) and the largest move of each
output from half a microsecond before the release on. It fails unless every output is within 1 % by
2 us after the end of the ramp. The table gives the latest output of the five (schematic, run
folders runs/bias/startup_CORNER/, figures in runs/bias/sweep4.log).

| Corner | Half current | Within 1 % | Fast charge released | Release step, ib_latch / others | ib_tail | ib_latch (fine 0) | ib_cml, ib_conv | Supply current |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 1.15 us | 1.63 us | 2.77 us | 0.17 / 0.07 % | 130.3 uA | 88.5 uA | 104.6 uA | 0.88 mA |
| slow, 105 C | 1.29 us | 2.05 us | 3.12 us | 0.16 / 0.06 % | 148.7 uA | 53.5 uA | 119.6 uA | 0.91 mA |
| fast, -40 C | 1.03 us | 1.39 us | 2.48 us | 0.18 / 0.14 % | 111.9 uA | 128.8 uA | 89.8 uA | 0.85 mA |
| slow-cold (ss, -40 C) | 1.32 us | 1.91 us | 3.21 us | 0.23 / 0.10 % | 92.0 uA | 91.5 uA | 73.8 uA | 0.67 mA |
| fast-hot-low (ff, 105 C, 2.375 V) | 1.07 us | 1.52 us | 2.31 us | 0.19 / 0.06 % | 181.2 uA | 83.4 uA | 145.8 uA | 1.14 mA |
| slow-passives-fast (ss, 105 C, bcs) | 1.18 us | 1.74 us | 2.37 us | 0.32 / 0.08 % | 180.9 uA | 84.8 uA | 145.6 uA | 1.14 mA |
| fast-passives-slow (ff, -40 C, wcs) | 1.10 us | 1.58 us | 3.32 us | 0.19 / 0.14 % | 92.1 uA | 90.1 uA | 73.9 uA | 0.68 mA |

So every output is within 1 % of its final value 1.1 us after the supplies are up (2.1 us after
they start to rise), and the release that follows moves ib_latch by at most 0.32 % (0.27 uA at
slow-passives-fast), which the filter takes out with its own time constant. Without the fast
charge, at slow-cold, ib_tail passed half its final current at 7.8 us and stayed within 1 % only
from 20.0 us, and the unfiltered ib_cml from 9.3 us (previous schematic,
runs/bias/explore/base_slow_m40/).

With slower supply ramps the timer can run out before the supply is up, since the cores
conduct from about 1.1 V of vcc. The outputs then follow the rising supply through the filters,
whose time constant is short against the ramp. Every output is still within 1 % by 0.6 us after
the end of the ramp (schematic, runs/bias/startup_CORNER_rampNu/, figures in runs/bias/sweep4.log):

| Ramp | Corner | Within 1 % | Fast charge released |
|---|---|---|---|
| 10 us | slow-cold | 9.10 us | 9.98 us |
| 10 us | fast-hot-low | 10.58 us | 7.03 us |
| 30 us | slow-cold | 26.19 us | 23.79 us |
| 30 us | fast-hot-low | 26.80 us | 16.66 us |
| 100 us | slow-cold | 89.88 us | 71.28 us |
| 100 us | fast-hot-low | 85.49 us | 46.42 us |

Reset can therefore be released 2 us after both supplies are within range, for ramps from 0 V
of 1 to 100 us. The DCO bench's frequencies at band 8, fine 0 are unchanged by the fast charge (3.0097,
3.6517 and 2.4819 GHz at tt, fast and slow, runs/bias/dco_CORNER_b8f0/).

The final currents equal those of the previous schematic without the fast charge to four digits
(runs/bias/base/startup_CORNER/, figures at the end of runs/bias/sweep.log), as they must, since
the filters and the open switches carry no DC current.

The supply current is that of nbc_bias with the reference's 0.04 mA bleed. At tt the bias takes
about 0.84 mA from vcc (2.1 mW), of which 0.42 mA goes on into the DCO references and the divider.
The DCO takes about 5.0 mA (12.6 mW) at band 0, fine 128, including 0.6 mA in its two dummy divider
inputs and 0.6 mA in the latch tail bleeds (bench supply current 6.17 mA less the bias and the
bench's own divider input, runs/dco/final/tuning_tt.log).

### Noise

The jitter row is judged at slow on an estimate from sensitivities and device noise, not a
transient jitter run. The model bench's noise step (bench/model_noise.py) takes the ring's ISF
from charge kicks and its node noise from .noise at twelve points of the cycle. For the bias
lines, ring transients give each line's frequency gain (the latch line -2.19 GHz/V from fine 128
±8, the input tails +1.58 GHz/V from 3 uA injected, at slow, band 3), and .noise with the ring
held gives both lines' frequency noise, added coherently: 749, 313, 145 and 87 Hz/sqrt(Hz) at
0.1, 0.3, 1 and 10 MHz. Through the loop's error transfer that is 18.82 ps in mode 0, and the
estimate reads 20.47 ps against 12 (signoff sim of the model bench at slow, build/model-params/slow,
the same to four digits in runs-s34/model-slow-base). The jitter row fails at slow because the
bias lines' noise below 1 MHz passes the loop; a white-code estimate, the line's rms spread flat to
50 MHz, understates it.

By device, each alone through the same loop in mode 0: the latch line's filter resistor RFB
10.6 ps, MNS2 7.0, MOL 5.7, the NMOS filter resistor RFN 5.5, the DAC's reference MREF 4.3, RFA
4.1, MPA2 3.9 and RA 3.8 ps (schematic, .noise at slow, runs-s34/h-base). The filter resistors and
the cores reach the lines through the 100 kHz pole; MNS2, MOL and MREF come after it.

More capacitance or longer resistors in the gate filters take the first group down, to 12.3 ps for
the bias lines at four times the capacitance, but each such filter lost the start-up after a supply
ramp, and longer resistors also stopped the ring decks' operating point at slow (the attempts notes
jitter-5 to jitter-8, and the failure note on the bias lines' noise below 1 MHz). The filters are
kept at 272 kohm and 5.4 pF. What a larger filter leaves, the channel and flicker noise of MNS2,
MOL, MREF and the DAC's largest segment, comes to about 10.5 ps by itself at eight times the
capacitance.

## Open items

- The bias takes 2.1 mW against the 1 mW of the power budget. Its outputs alone carry 1.05 mW,
  and the latch reference spends 0.21 mA more on the difference of its two PTAT currents. The
  DCO takes 12.6 mW, at its 12.5 mW budget, since the latch tail bleeds were added.
- When cold at fine 0 the latch tail's base still sits 0.21 V above its collector at fast, and
  0.35 V at the slow-cold crossing, which is mild quasi-saturation.
- The jitter estimate at slow is 20.47 ps against the 12 ps limit, 18.82 ps of it from the bias
  lines (Noise, above). A larger gate filter needs a fast charge that ends when the filtered lines
  have settled, with a charge current that scales with the caps and a bias-ready signal to the
  sequencer, and the floor needs degenerated output mirrors and a quieter DAC unit.
- The fast-corner operating point of bias, DCO, nbc_div4 and nbc_tspc78 fails on the TSPC flops'
  dynamic nodes, which float with the clock held high (see the failure note on the TSPC
  operating point). `.ic` on those nodes and a two-point transient in place of op find it.
- A frequency point costs 3.2 to 3.9 CPU-seconds, not yet 3.
