# nostrobeclock

nostrobeclock is an all-digital PLL on IHP SG13G2 for the PHY of an LPDDR-class DRAM controller.
From a 100 MHz reference it makes a 2.8 or 3.2 GHz clock in a three-stage npn13G2 ring DCO, and a
CML divide-by-two turns that into the 1.4 or 1.6 GHz I clock and its quarter-cycle strobe Q. A PFD
and a 48-tap inverter-chain TDC measure the phase error for a calibrating PI loop in
SystemVerilog, and a Python model of the loop drives the same RTL for the SoC team's verification.

```
 ref_pad ─► nbc_refrx ─► nbc_pfd (dither, cal path) ─► nbc_tdc ─► nbc_logic (RTL) ─► band[4:0], fine[7:0]
                            ▲   ▲ tap_i                                               │
                            │   └──────────────────────────────┐                      ▼
                            └── nbc_tspc78 ◄── conv_fb ◄── TFF2 ◄── TFF1 ◄── buffer ◄── nbc_dco ◄── nbc_bias
                                 (÷7, ÷8)                   │
                                                            └─ I, Q ─► conv_i, conv_q ─► nbc_drv ─► clk_i, clk_q
                                                               (equal calibration taps on I and Q)
```

The ring is tuned by a 5-bit MIM bank and by the current of a cross-coupled latch in each stage.
The latch tail has a fixed part made from a PTAT current over an rsil replica of the ring load less
a PTAT current over rppd, so the ring's own temperature drift and the rsil corner cancel. The fine
DAC's unit is PTAT, so the fine gain stays flat as the die warms. The logic measures its own loop
gain, dithers the TDC so the detector stays linear in lock, and reads the TDC step in DCO periods
again every 1024 cycles.

## Start-up and modes

After reset the logic waits for a write of CTRL with start set, and takes the mode (0 for N = 28,
1 for N = 32) from that write. It then searches the band by counting feedback edges, presets the
fine code from two counts while it reads one I period with the TDC, closes the loop with
acquisition gains, centres the band, measures the fine gain, sets Kp and Ki from it, and declares
lock after 64 clean cycles. The model, with the fine DAC's code-change kick as measured at each
corner, puts this at 14.7 to 14.9 us from reset release at every corner, -40 to 105 C and in both
modes. Hold freezes
the filter and keeps lock. The registers, states and formats are in doc/logic.md.

The bias lines of the ring are filtered against noise, and a fast charge bypasses the filters
while the supplies come up. When both supplies ramp from 0 V, release reset at least 2 us after
they are within range. After a sag in which vcc stays partly up the fast charge does not run
again, so the filtered bias lines settle on their own time constant (272 kohm into 5.4 pF) and the
2 us rule does not hold (doc/dco.md).

## Status

Every analog block is transistors. The divider nbc_div4 is drawn in Magic (doc/layout.md), DRC
clean and matching its schematic, and every bench runs its extracted netlist. The other blocks are
schematics with estimated wire loads. The logic is complete and goes through the stock OpenROAD
flow, routed with no violation and positive slack at the slow and fast Liberty (doc/flow.md). The
model runs at every corner from block benches made at that corner, and is packaged with its
parameter files for the SoC team (below). `signoff/pending` lists what is not met or not built,
and CI prints it. Open now: the jitter at slow (20.5 ps against 12), most of it the bias lines' noise between 100 kHz and 1 MHz, which passes the loop; larger gate filters lost the start-up after a supply ramp; device voltages (soa) on the TDC's capture clock gate and, at fast, a
TSPC flop; the I/Q skew over mismatch (iq_skew, -11.7 and +17.3 ps at 3 sigma against ±6); the model
comparison (model_match) and, at fast, the sign of the ten transistor cycles, which crossed zero phase (transistor_sign); the logic's size, whose flow costs 25.7 CPU-minutes, too
much for CI, and whose power from activity (24.1 mW at the slow Liberty) is far above the plan; the loop bench's CPU, about 32 to 44
CPU-minutes a corner against a plan of 20; the TDC's calibration-mode settling at slow.

## Results

Figures from the CI run of `signoff run` on signoff/nostrobeclock.toml and signoff/nbc_div4.toml
(run folders `build/signoff/NAME/spec/BENCH/CORNER/`), except where the source names another run. Block figures are transistor runs of the
schematics with the extracted divider, loop figures come from the model with the RTL, and the lock
rows from transistors with the RTL in d_cosim. The datasheet (doc/datasheet.md) has the same rows
from the CI run with their CPU.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| band_low | at most 2.6 GHz | 1.785 | 1.467 | 2.184 | schematic, DCO table |
| band_high | at least 3.4 GHz | 4.868 | 3.889 | 6.007 | schematic, DCO table |
| band_overlap | at least 30 % | 86.3 | 85.3 | 87.2 | schematic, DCO table |
| fine_spare | at least 20 % | 1087 | 803 | 920 | schematic, -40/27/105 C |
| tdc_span | at least 1 DCO period | 4.44 | 6.26 | 3.19 | schematic |
| soa | at least 0 mV | -191 | -120 | -256 | schematic and extracted divider, not met |
| divider_low | at most 2.4 GHz | 1.999 | 2.024 | 2.170 | extracted divider, DCO drive, signoff sim (build/signoff/divdcc-divider-CORNER) |
| divider_high | at least 3.8 GHz | 4.360 | 3.815 | 4.409 | extracted divider, DCO drive, signoff sim (build/signoff/divdcc-divider-CORNER) |
| divides (nbc_div4) | at least 3.8 GHz | 4.360 | 3.812 | 4.410 | extracted divider alone, signoff sim (build/signoff/divdcc-div4-CORNER) |
| iq_skew_nominal | within ±6 ps | +2.65 | +0.27 | +2.24 | extracted divider, signoff sim (build/signoff/divdcc-iq-CORNER) |
| iq_skew | within ±6 ps at 3 sigma | -11.71, +17.30 | | | extracted divider, 30 mismatch samples, steered fine DAC, signoff sim (runs-s32/iq-tt), not met |
| fine_kick_64, _128, _192 | within ±15 % | +5.20, +4.91, +2.74 | +4.46, +2.46, +0.81 | +2.55, +2.13, +1.54 | schematic, kick bench and model bench, signoff sim (runs-s32/kick-CORNER, build/model-params/CORNER) |
| jitter | at most 12 ps | | 20.47 | | model estimate from ISF and .noise, bias lines as their spectrum, mode 0, signoff sim (build/model-params/slow), not met: the bias lines' noise below 1 MHz passes the loop, and a white-code estimate understates it |
| bandwidth | 0.7 to 1.3 MHz | 1.06 | 1.09 | 1.09 | model with RTL, signoff run in the CI run of e379d8c (build/signoff/nostrobeclock/spec/model/CORNER) |
| phase_margin | at least 50 deg | 65.0 | 62.3 | 65.6 | model with RTL, signoff run in the CI run of e379d8c (build/signoff/nostrobeclock/spec/model/CORNER) |
| lock_time | at most 20 us | 14.68 | 14.80 | 14.84 | model with RTL, signoff run in the CI run of e379d8c (build/signoff/nostrobeclock/spec/model/CORNER) |
| ramp_band, ramp_lock | 0 | 0, 0 | 0, 0 | 0, 0 | model with RTL, four 10 ms ramps, signoff sim (build/model-params/CORNER) |
| reference_loss | at most 1 us | 0.111 | 0.101 | 0.111 | model with RTL, signoff sim (build/model-params/CORNER) |
| out_of_range | 1 | 1 | 1 | 1 | model with RTL |
| lock_typical, lock_corners | locked | locked | locked | no value | settling run, transistor receiver, PFD and TDC, CI run of ac49857; fast stops in the loop bench's DCO survey, not met |
| transistor_count | 0 | 0 | 0 | no value | whole deck, extracted divider, CI run of ac49857; fast not met |
| transistor_sign | 1 | 1 | 1 | no value | whole deck, extracted divider, CI run of ac49857; fast not met |
| model_match | at most 20 % | 13.78 | 18.69 | no value | model against transistor runs, CI run of ac49857; fast not met |
| power | at most 50 mW | 29.12 | | | transistor blocks alone, whole deck, extracted divider, CI run of ac49857; with the logic from the flow (37.0 mW at the fast Liberty) the datasheet's power budget totals 66.1 mW, not met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL in Icarus |
| setup_slack, hold_slack | at least 0 ns | +0.325, +0.095 | | | routed logic, slow and fast Liberty, flow bench (signoff sim, build/signoff/flowsmall-flow) |
| route_violations | 0 | 0 | | | routed logic, flow bench |

Rows without a named run are from the CI run of c64a7cb. The drawn divider is DRC clean and matches its
schematic (175 devices), and signoff/nbc_div4.toml ends SIGNOFF PASS. The flow rows come from a
`signoff sim` run of the flow bench, which is not in the CI configuration because of its CPU
(doc/flow.md).

The fine_kick, jitter and model rows come from `make model-params` and signoff sim runs of the kick
and iq_skew benches with the steered fine DAC, made before the CI run; the model carries the
code-change kick that the model bench measures at each corner.

The band window of the 80 and 120 MHz cases is the 100 MHz band ±2. The jitter figure is an
estimate from simulated sensitivities and device noise, since ngspice's devices are silent in a
transient.

## Running it

The project needs ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, Verilator, Yosys, Magic,
Netgen and KLayout, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default
/opt/orfs/flow), the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib,
pytest and cocotb 2.1, and `signoff`, the project's sign-off tool. Only a run of `signoff` whose last
line is `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` its verdict is
`SIGNOFF OPEN`.

On a fresh machine, the main job (the closed loop at the typical corner, which writes
doc/plots/lock_transient_tt.png):

    make setup loop

and the tests:

    make setup test

CI runs `.ci/run`, which installs what it uses, builds the netlists and the RTL, runs `make test`,
and then `signoff run` on each configuration in `signoff/`.

| Target | What it does |
|---|---|
| `make netlists` | xschem leaf cells to SPICE, joined with the blocks above them in build/netlist/ |
| `make rtl` | compiles the logic for Icarus |
| `make layout` | draws the cells of layout/ in Magic into build/layout/, and their LVS schematics (doc/layout.md) |
| `make layout-plot` | the picture of the drawn divider in doc/plots/ |
| `make test` | pytest of the measurements, the logic, its d_cosim link, the model and the benches' figures |
| `make loop` | the loop bench at tt outside signoff, with its plot |
| `make loop-full` | the whole transistor deck from a phase error, for a count of cycles (long) |
| `make logic-bench` | the self-checking logic bench around the model, and the reset test |
| `make flow` | the logic's switching activity in Icarus, then the logic through the stock OpenROAD flow on ihp-sg13g2, with its slack, violations, area and power from that activity (doc/flow.md) |
| `make model-example` | the model on its example parameters |
| `make model-params` | the package's parameter files of tt, slow and fast from the model bench (long) |
| `make model-lock` | lock from reset on the packaged tt parameters, doc/plots/lock_from_reset_tt.png |
| `make dco-temp`, `make dco-soa` | DCO over temperature, device voltages at the band and code ends |

## The model

The model is the Python package `nbc_model`, a sampled loop with one sample a reference cycle
around the real RTL, which cocotb drives in Verilator (or Icarus). It installs with pip from the
repository and carries the logic and one parameter file for each corner:

    pip install .            # from a checkout of this repository
    nbc-model tt --workdir run_tt

The installed model needs Verilator (or Icarus with `--simulator icarus`) on the PATH. The first
argument is `tt`, `slow` or `fast` for the packaged parameters, or the path of a parameter file of
your own (doc/model.md lists its fields; tests/cases/model_example.json is an example with made-up
values). The command prints each figure as `name = number`, such as `lock_time_us` and `bw_mhz`,
and writes figures.json, results.json and its traces to the work folder. `--cases lock,response`
runs a part of the cases, and `--seed N` another draw of the noise.

The packaged files model/nbc_model/params/CORNER.json are written by `make model-params`, which runs
the model bench's block measurements on transistors at each corner (with the extracted divider)
through signoff and copies the result with its generator named in the file. No bench reads them.
Each carries the fine DAC's code-change kick measured at its corner (dco.code_kick).

The lock transient from reset is reproduced by the example model/examples/lock_from_reset.py:

    python3 model/examples/lock_from_reset.py tt --mode 1 --plot lock_tt.png

It runs one lock from reset in the 3.2 GHz mode (`--mode 0` for 2.8 GHz), prints the time from the
start write to lock, and draws band, fine code and phase error against time, as in
doc/plots/lock_from_reset_tt.png.

The specification names Icarus for the model's RTL. The model runs the RTL in Verilator by default,
because Icarus needs about 11 CPU-minutes for the four million-cycle ramps alone against a budget
of 10 for the whole corner; `--simulator icarus` runs every case in Icarus, and the lock,
reference-loss and range figures agree in both (doc/model.md). The logic bench and the reset test
run in Icarus.

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem leaf cells |
| spice/ | blocks above the leaf cells and the analog top |
| rtl/ | the logic, and its d_cosim wrapper for benches |
| model/ | the Python loop model and its cocotb harness |
| bench/ | bench scripts and their measurements |
| tests/ | pytest, Icarus testbenches, cocotb cases, test cases and faults |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, block notes, design failures, attempts, plots |
