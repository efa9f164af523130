# Logic through the OpenROAD flow

nbc_logic goes through the stock OpenROAD-flow-scripts (ORFS) on the ihp-sg13g2 platform from the
same SystemVerilog that the benches simulate. flow/run.sh calls the ORFS Makefile in `FLOW_HOME`
with flow/config.mk, and every output goes under `WORK_HOME` (build/flow by default, or the run
folder of the bench). Nothing from ORFS is copied into the repository.

    make flow                                  # flow and figures, in build/flow
    flow/run.sh synth                          # one ORFS target, outputs in build/flow
    python3 bench/flow.py --reports-only --workdir build/flow   # figures of an earlier run

The bench `flow` (bench/flow.py) runs the flow, reads its reports and prints `setup_slack_ns`,
`hold_slack_ns` and `violations`. A missing, empty or unreadable report stops it with a non-zero
exit and no figure. The figures below were read with the bench entered as a `[[bench]]` of
signoff/nostrobeclock.toml and run by `signoff sim`. The entry is not in the committed
configuration, so CI does not run the flow: at 42.8 CPU-minutes it would take a CI run past its
200, and the rows setup_slack, hold_slack and route_violations stay in signoff/pending with these
figures until the logic is small enough.

## Settings

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | ORFS passes every file to Yosys' built-in `read_slang` with `-D SYNTHESIS` |
| VERILOG_FILES | rtl/nbc_logic*.sv without nbc_logic_cosim.sv | the list of `synthesis_sources()` in bench/logic.py |
| CORNERS | slow fast | repair sees both corners in one session |
| SLOW_LIB_FILES, FAST_LIB_FILES | the kit's sg13g2_stdcell_slow_1p08V_125C.lib and sg13g2_stdcell_fast_1p32V_m40C.lib | sign-off corners of the cells; synthesis maps against the slow one (LIB_FILES) |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | at 45 % and 0.60 detailed routing left more Metal2 violations and took longer |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/make_tracks.tcl, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.3, and 0.5 on Metal2 | global routing put 404 of 427 mm of wire on Metal2 and Metal3, where Metal2 also carries every pin access |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair runs after the SDC is read again with the built tree (below) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns, 0.3 ns | the setup margin is left for the routed design, since the decode lost 0.37 ns from the repair after the tree to global routing |
| TNS_END_PERCENT | 25 | repair works on the worst quarter of the failing endpoints, which bounds its run time |
| SETUP_MOVE_SEQUENCE | unbuffer,sizeup,swap,clone,split | the buffering move left chains of up to 46 single-fanout buffers on the filter's paths |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells in the fill |
| POST_FINAL_REPORT_TCL | flow/final_report.tcl | per-corner timing reports for the bench |
| NUM_CORES | 2 | the bench allows 100 minutes; the run took 24 on 2 cores |

ORFS unsets SDC_FILE before the CTS step, so the SDC path also goes in as NBC_SDC_FILE. After the
tree is built, flow/post_cts.tcl sets `::clock_tree_built`, reads the SDC again, repairs setup and
hold and legalises the placement. With the tree in place the port delays of the SDC refer to the
registers' mean clock arrival (`at_mean_arrival` of the sign-off's sdc.tcl), so that the inputs do
not get hold buffers for a clock latency the outside world also sees.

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

The figures come from the signoff sim run of the flow bench in build/signoff/flow-run2 (routed
logic, timed by the flow's final report on OpenRCX parasitics of the routed design).

| Figure | Value | Limit |
|---|---|---|
| Setup slack, slow Liberty, 5% derate | +0.113 ns, decode half cycle to `phase_error[8]` | at least 0 |
| Hold slack, fast Liberty, 5% derate | +0.097 ns, `dither_count[0]` to `dither[2]` | at least 0 |
| Violations after detailed routing | 0 (router 0, antenna nets 0, slew 0, capacitance 0, fanout 0) | 0 |
| Cell area | 182,080 um2, 42 % of the core | |
| Die | 698.6 um square, core 438,495 um2 | |
| Cells | 14,681 without fill, of which 809 flops, 1,664 repair buffers and 2 antenna diodes | |
| Power, slow Liberty | 23.8 mW | |
| Power, fast Liberty | 36.5 mW | |
| CPU of the flow | 42.8 CPU-minutes (2,568 s) in 23.7 minutes on 2 cores | plan: 12 for the logic bench and the flow |

The power is the flow's own `report_power` at each corner, with the activity that OpenSTA assumes
when it is given no VCD and no `set_power_activity`, propagated from its default input activity
through every gate. Most of the sequencer stands still in lock, so this overstates the logic's
power, and it is far above the plan's estimate of 2.4 mW. An activity file from the logic bench
would give a figure for lock. No typical Liberty is in the flow, so there is no typical figure.

The tightest setup paths are the decode's half cycle, from the falling-edge input register
through the 33-term ones count (about 4.2 ns of logic in 5 ns), the filter's cycle to
`u_sdm.fine` and the sequencer's counted-gain product. Global routing's estimate put the filter path at
-0.89 ns, which the routed design meets, so the repair after global routing could not close what
it saw and the final figure is the one to go by. Earlier attempts are in doc/attempts/setup_slack-1 to -5.

Detailed routing takes 29.3 of the 42.8 CPU-minutes, global routing and its repair 6.5, the clock
tree and its repair 2.2, placement 2.4 and synthesis 0.9. The flow therefore does not fit the
plan's 12 CPU-minutes for the logic bench (0.54 CPU-minutes) and the flow together, and adds about
43 CPU-minutes to a CI run.
