# nostrobeclock

nostrobeclock is an all-digital PLL on IHP SG13G2 for the PHY of an LPDDR-class DRAM controller.
From a 100 MHz reference it makes a 2.8 or 3.2 GHz clock in a three-stage npn13G2 ring DCO, and a
CML divide-by-two turns that into the 1.4 or 1.6 GHz I clock and its quarter-cycle strobe Q. A PFD
and an inverter-chain TDC measure the phase error for a PI loop in SystemVerilog.

```
 ref_pad ─► nbc_refrx ─► nbc_pfd (dither) ─► nbc_tdc ─► retiming ─► logic (RTL) ─► band[4:0], fine[7:0]
                            ▲                                                            │
                            │                                                            ▼
                            └── nbc_tspc78 ◄── conv_fb ◄── TFF2 ◄── TFF1 ◄── buffer ◄── nbc_dco ◄── nbc_bias
                                 (÷7, ÷8)                   │
                                                            └─ I, Q ─► conv_i, conv_q ─► nbc_drv ─► clk_i, clk_q
```

The trim logic of the next step will read a whole I period with the TDC through a tap on I, with an
equal dummy tap on Q to keep the two outputs balanced. Neither is built yet.

The ring is tuned by a 5-bit MIM bank and by the current of a cross-coupled latch in each stage.
The latch tail has a fixed part made from a PTAT current over an rsil replica of the ring load less
a PTAT current over rppd, so the ring's own temperature drift and the rsil corner cancel, and the
fine range follows the die as it warms.

## Status

This is the first closed loop. Every analog block is transistors (schematics with estimated wire
loads, nothing drawn yet), and the logic is the PI filter with its sigma-delta and TDC dither,
started from preset codes. The sequencer, band search, trim, lock detection, the Python model,
the divider layout and the faults are not built yet. `signoff/pending` lists each of them with
every row that is not met, and CI prints it.

## Results

Every figure below comes from the CI run of `signoff run signoff/nostrobeclock.toml`, bench `loop`
(bench/loop.py), whose runs are in `build/signoff/nostrobeclock/spec/loop/CORNER/`. All are
schematic-level transistor runs with the RTL in ngspice's d_cosim. No figure is from the model or
an extracted layout yet.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| lock_typical | locked | locked, settled in 18 cycles | locked, 12 cycles | not judged locked | settle/settle.spice (behavioural DCO and dividers, transistor receiver, PFD and TDC) |
| transistor_count | 0 | 0 | 0 | no operating point | transistor/ten.spice (whole transistor deck) |
| transistor_sign | right on every cycle | 1 | 1 | no operating point | transistor/ten.spice |
| power | at most 50 mW | 27.0 mW | 25.4 mW | no figure | transistor/ten.spice, both supplies over the ten cycles |

The verdict is `SIGNOFF OPEN`. lock_typical and power are met. transistor_count and
transistor_sign hold at tt and slow, and stand open in `signoff/pending` because the whole deck
has no operating point at the fast corner yet. doc/plots/lock_transient_tt.png shows the settling
run at tt, from three quarters of a DCO period (226 ps measured at the first closed-loop edge).

The datasheet (doc/datasheet.md) has the block figures, the DCO tuning and temperature tables,
device voltages and run times. doc/design_review.rst maps each design review finding to the test
or run that covers it.

## Running it

The project needs ngspice with XSPICE and d_cosim, xschem, Icarus Verilog, Yosys, the IHP SG13G2
kit under `PDK_ROOT`, Python 3.11 with numpy and matplotlib, and `signoff`, the project's sign-off
tool. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. While rows stand in
`signoff/pending` its verdict is `SIGNOFF OPEN`.

On a fresh machine, the main job (the closed loop at the typical corner, which writes
doc/plots/lock_transient_tt.png):

    make setup loop

and the tests:

    make setup test

CI runs `.ci/run`, which installs what it uses, builds the netlists and the RTL, runs `make test`,
and then `signoff run signoff/nostrobeclock.toml`.

| Target | What it does |
|---|---|
| `make netlists` | xschem leaf cells to SPICE, joined with the blocks above them in build/netlist/ |
| `make rtl` | compiles the logic for Icarus |
| `make test` | pytest of the measurements, the logic and its d_cosim link |
| `make loop` | the loop bench at tt outside signoff, with its plot |
| `make loop-full` | the whole transistor deck from a phase error, for a count of cycles (long) |
| `make dco-temp`, `make dco-soa` | DCO over temperature, device voltages at the band and code ends |

## Layout of the repository

| Folder | Contents |
|---|---|
| sch/ | xschem leaf cells |
| spice/ | blocks above the leaf cells and the analog top |
| rtl/ | the logic |
| bench/ | bench scripts and their measurements |
| tests/ | pytest, the Icarus testbench, test cases |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, block notes, design failures, plots |
