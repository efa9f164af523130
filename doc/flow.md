# Logic through the OpenROAD flow

nbc_logic goes through the stock OpenROAD-flow-scripts (ORFS) on the ihp-sg13g2 platform from the
same SystemVerilog that the benches simulate. flow/run.sh calls the ORFS Makefile in `FLOW_HOME`
with flow/config.mk, and every output goes under `WORK_HOME` (build/flow by default, or the run
folder of the bench). Nothing from ORFS is copied into the repository.

    make flow                                  # activity, flow and figures, in build/flow
    flow/run.sh synth                          # one ORFS target, outputs in build/flow
    python3 bench/flow.py --reports-only --workdir build/flow   # figures of an earlier run

The bench `flow` (bench/flow.py) simulates the logic for its switching activity, runs the flow,
reads its reports and prints `setup_slack_ns`, `hold_slack_ns` and `violations`, and the power
from activity as `logic_power_slow_mw` and `logic_power_fast_mw`, for which the specification has
no row. A missing, empty or unreadable report stops it with a non-zero exit and no figure.
flow/run.sh up to `finish` needs the activity table in `NBC_ACTIVITY`, which the bench sets.

The figures below were read with the bench entered as a `[[bench]]` of
signoff/nostrobeclock.toml and run by `signoff sim`:

    [[bench]]
    name = "flow"
    command = "python3 bench/flow.py"
    no_corners = "the flow times the kit's slow and fast Liberty itself, so no process corner applies"
    minutes = 40

The entry is not in the committed configuration, so CI does not run the flow: at 25.7
CPU-minutes it would take a CI run of about 180 past its 200, and the plan gives the flow and the
logic bench 12 together. The rows setup_slack, hold_slack and route_violations stay in
signoff/pending with these figures until the flow fits.

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | ORFS passes every file to Yosys' built-in `read_slang` with `-D SYNTHESIS` |
| ABC_AREA | 1 | on the same RTL ABC's area script gave 12,232 cells against 14,211 of its speed script (892 buffers against 2,122), and better setup estimates after the tree and after global routing (doc/attempts/cpu-flow-bench-1.md) |
| VERILOG_FILES | rtl/nbc_logic*.sv without nbc_logic_cosim.sv | the list of `synthesis_sources()` in bench/logic.py |
| CORNERS | slow fast | repair sees both corners in one session |
| SLOW_LIB_FILES, FAST_LIB_FILES | the kit's sg13g2_stdcell_slow_1p08V_125C.lib and sg13g2_stdcell_fast_1p32V_m40C.lib | sign-off corners of the cells; synthesis maps against the slow one (LIB_FILES) |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | at 45 % and 0.60 detailed routing left more Metal2 violations and took longer, and at 55 % and 0.68 each of its passes took longer (doc/attempts/cpu-flow-bench-1.md) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.3, and 0.5 on Metal2 | global routing put 404 of 427 mm of wire on Metal2 and Metal3, where Metal2 also carries every pin access |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair runs after the SDC is read again with the built tree (below) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.3 ns | the setup margin is left for the routed design, since the decode lost 0.37 ns from the repair after the tree to global routing |
| TNS_END_PERCENT | 25 | repair works on the worst quarter of the failing endpoints, which bounds its run time |
| SETUP_MOVE_SEQUENCE | unbuffer,sizeup,swap,clone,split | the buffering move left chains of up to 46 single-fanout buffers on the filter's paths |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells in the fill |
| POST_FINAL_REPORT_TCL | flow/final_report.tcl | per-corner timing reports for the bench, and the power from the activity table (below) |
| NBC_ACTIVITY | the activity table that bench/flow.py writes before the flow | the final report stops with an error without it |
| NUM_CORES | 2 | the entry allows 40 minutes; the run took 14.4 on 2 cores |

ORFS unsets SDC_FILE before the CTS step, so the SDC path also goes in as NBC_SDC_FILE. After the
tree is built, flow/post_cts.tcl sets `::clock_tree_built`, reads the SDC again, repairs setup and
hold and legalises the placement. With the tree in place the port delays of the SDC refer to the
registers' mean clock arrival (`at_mean_arrival` of the sign-off's sdc.tcl), so that the inputs do
not get hold buffers for a clock latency the outside world also sees.

## Power from activity

Before the flow, the bench simulates the logic in Icarus around the event-driven loop model of
tests/tb/nbc_logic_tb.sv, lock from reset and tracking for 40 us in each mode (N = 28 and 32), and
dumps every signal of the logic to VCD through the second top tests/tb/nbc_logic_dump.sv. From the
two runs together it writes a table of each register bit and port by its RTL name, with its
transitions per 10 ns reference period and the fraction of time at 1. The flow's final report
reads the table, finds every register of the routed netlist by the RTL name in its instance name
(`u_pi.integrator[5]$_DFFE_PN0P_` is `u_pi.integrator[5]`) and every data input by its port name,
and sets their activity with `set_power_activity` on the reference clock. A register that
synthesis resets to 1 holds the inverse, so its duty is turned over. Then `report_power` runs at
the slow and the fast Liberty into reports/.../6_power_activity.rpt.

The bench fails when the simulation does not end in lock, when the table is missing (the final
report stops), when a data input has no entry, or when more than 8 registers have none. Synthesis
recodes the sequencer's job register, whose bits then have no RTL name, so 4 of 734 registers go
without an entry.

Nets between registers take the activity that OpenSTA propagates from the annotated registers and
inputs. That propagation treats every signal as independent and adds toggle densities through the
XOR gates of the adders and multipliers, so the combinational part is an upper estimate. With the
default activity instead of the table, the area-mapped netlist reads 41.6 mW at the slow Liberty,
which shows how much the propagated part depends on the gate structure. The registers and the
clock tree, whose activity the table and the clock give directly, are the firmer part.

## Constraints

flow/nbc_logic.sdc holds the constraints, with a 5% derate on every cell and net, early and late,
and 50 ps of clock uncertainty. Inputs are driven by sg13g2_buf_4 and every output drives 10 fF.

| Clock or port | Constraint |
|---|---|
| clk | 10 ns |
| fb_clk | 6 ns, because the feedback clock runs faster than 100 MHz during the band search |
| rst_n, reg_wr, reg_addr, reg_wdata | 0 to 2 ns after the rising clk edge |
| tdc_therm, tdc_sign | 0.3 to 3 ns after the rising edge, captured on the falling edge, so 2 ns remain to it |
| tdc_toggle | 0.1 to 1 ns after the falling edge, from the retiming flop |
| every output | 0 to 2 ns before the next rising edge |

The falling-edge registers (the TDC input register, the dither) need no exception. The paths from
them to the rising-edge logic and back have half a cycle, and the flow times them as such. The
decode from the input register to `phase_error` is one of these paths.

Every path between clk and fb_clk ends on one of the crossings below. Each crossing has
`set_max_delay 6.0 -ignore_clock_latency`, one feedback period on the data path alone, which also
keeps the skew of a Gray bus below a period, and `set_false_path -hold`, since the two clocks have
no fixed phase. No clock group or full false path is used, so a new crossing without a
synchroniser would still be timed between the two clocks' edges rather than drop out unseen.

| From | To | Synchroniser |
|---|---|---|
| u_counter.fb_gray (fb_clk) | u_counter.sample (clk) | Gray bus, second stage u_counter.gray |
| u_watchdog.ref_gray (clk) | u_watchdog.gray_first (falling fb_clk) | Gray bus, two more stages |
| u_watchdog.lol_fb (fb_clk) | u_watchdog.lol_sample[0] (clk) | two flops |
| u_watchdog.lol_sample[1] (clk) | u_watchdog.ack_sample[0] (fb_clk) | two flops |
| rst_n (clk budget) | u_fb_reset.stages (fb_clk) | reset synchroniser, released on the second fb_clk edge |
| u_watchdog.lol_fb (fb_clk) | the pins lol, lock and reg_rdata[0] | none, lol is asynchronous by design |

## Results

The figures come from the signoff sim run of the flow bench in build/signoff/flowsmall-flow
(routed logic, timed by the flow's final report on OpenRCX parasitics of the routed design).

| Figure | Value | Limit |
|---|---|---|
| Setup slack, slow Liberty, 5% derate | +0.325 ns, decode half cycle to `phase_error[8]` | at least 0 |
| Hold slack, fast Liberty, 5% derate | +0.095 ns, `dither_count[0]` to `dither[2]` | at least 0 |
| Violations after detailed routing | 0 (router 0, antenna nets 0, slew 0, capacitance 0, fanout 0) | 0 |
| Cell area | 155,001 um2, 44 % of the core | |
| Die | 626.3 um square | |
| Cells | 13,114 without fill, of which 734 flops, 1,393 repair buffers, 380 clock buffers and inverters, and 2 antenna diodes | |
| Power from activity, slow Liberty | 24.1 mW (registers 4.1, clock tree 3.9, the rest 16.1) | |
| Power from activity, fast Liberty | 37.0 mW (registers 6.1, clock tree 6.2, the rest 24.8) | |
| Power with OpenSTA's default activity | 45.1 mW at slow, 69.4 mW at fast | |
| CPU of the flow bench | 25.7 CPU-minutes (1,544 s) in 14.4 minutes on 2 cores | plan: 12 for the logic bench and the flow |

The activity comes from the RTL simulation of lock from reset and tracking in both modes, and it
names 730 of the 734 registers and every data input (Power from activity, above). Even the
registers and the clock tree alone, 8.0 mW at slow, are above the plan's estimate of 2.4 mW for the
logic. They are clocked every cycle, while most of them change only during calibration. The
propagated activity of the arithmetic makes up the rest, and it is an upper estimate. No typical
Liberty is in the flow, so there is no typical figure.

The tightest setup path is the decode's half cycle, from the falling-edge input register through
the 33-term ones count to `phase_error`. The filter's cycle to `u_sdm.fine` and the sequencer's
counted-gain product come next. Global routing's estimate put the filter path at -0.79 ns, which
the routed design meets, so the repair after global routing could not close what it saw and the
final figure is the one to go by. Earlier attempts are in doc/attempts/setup_slack-1 to -5.

CPU by stage, in CPU-minutes:

| Stage | This run | Before the logic shrank (by hand, build/fs/base) |
|---|---|---|
| activity simulation | 0.1 | |
| synthesis | 0.3 | 0.6 |
| floorplan | 0.2 | 0.1 |
| placement | 1.5 | 1.3 |
| clock tree and its repair | 1.0 | 1.5 |
| global routing, pin access and repair | 4.8 | 4.8 |
| detailed routing, pin access included | 16.7 | 22.5 |
| fill, merge and final report | 0.8 | 0.8 |
| in all | 25.7 | 32.2 (42.8 in signoff sim before) |

Detailed routing and the pin access that global and detailed routing each compute (about 2
CPU-minutes each) are most of it. A core at 55 % or 30 % made routing slower
(doc/attempts/cpu-flow-bench-1 and -3). The flow does not fit the plan's 12 CPU-minutes for the logic
bench (0.50 CPU-minutes) and the flow together (doc/attempts/cpu-flow-bench-1 to -4).
