# CMOS clock blocks

The 1.2 V CMOS side of the clock path has three small blocks. nbc_tspc78 divides the 700 or 800 MHz feedback clock from the divider's converter down to 100 MHz for the PFD, nbc_refrx turns the 50 ohm reference into a clean CMOS edge, and nbc_drv buffers the I and Q clocks into their 150 fF loads. All three are transistor schematics with the kit's junction areas and estimated wire loads (cparasitic), and every figure below is from a schematic run.

## nbc_tspc78

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V CMOS supply |
| clk | in | 700 or 800 MHz CMOS clock from the feedback converter |
| div8 | in | 1 divides by 8 (mode 1), 0 divides by 7 (mode 0) |
| out | out | clk/8 or clk/7, its rising edge is the timing edge to the PFD |

The divider is a four-flop Johnson counter of TSPC flops (nbc_tspc78_flop), closed by one next-state gate (nbc_tspc78_next) that sets the first flop's input to

    d0 = not(q3 or (q2 and not(q0 and div8)))

With div8 high this is the plain twisted ring (d0 = not q3) with one extra term that breaks the parasitic cycle, so it counts 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001. With div8 low the gate becomes nor(q2, q3), which takes 1110 straight to 0111, drops the state 1111 and counts by 7. We checked all 16 states of both ratios by enumeration: every state joins the main cycle within five clocks, so the divider needs no reset. q3 is high for four clocks in both ratios.

The counter's own q3 is never sent out. A separate retiming flop (nbc_tspc78_outflop) samples q3 on the next clock, so the rising out edge comes from clk through two stages only: the retiming flop's third stage (qb falls as soon as clk rises, since y is already precharged) and its output inverter. The counter logic has no part in that edge, and the output inverter is sized for the PFD's flip-flop clock pin and its wire (10 fF on the bench).

Each flop is the nine-transistor positive-edge TSPC with a static inverter after its dynamic qb node. A known hazard of this flop is the dip on qb at the rising clock while it holds a high level, before the precharged y node has discharged. We keep stage 2 (M5, M6) wider than stage 3 (M8, M9), so y falls first and the dip stays small. The testbench measures what is left of it on out as the highest level while out is low and the lowest while it is high, away from the edges.

The plain flop pushed its inner nodes well past the rails. No lv device may see more than 1.32 V across any pair of terminals, and at vdd = 1.26 V (fast) that leaves 60 mV for any node to go beyond a rail. A node that floats while a neighbouring gate switches takes part of that swing, from the gate overlap and from the channel charge that the turning-off device leaves behind. The flop now has six more devices, each against one such case:

| Device | Node | Case it removes |
|---|---|---|
| M12, nmos gated by d | s1 | s1 floated at vdd when d rose during clk high and went to 1.44 V (tt), so M2 held 1.44 V. s1 is now the inverse of d and never floats. |
| M13, pmos gated by clk | s2 | s2 floated at vss when clk fell with x low and went to -0.19 V while y precharged. s2 is now precharged with y. |
| M14, M15, keeper from q | qb | qb floated high through clk low and was lifted by y rising and by the clock, to 1.36 V. The keeper holds it. |
| M16, dummy on x, gate s1 | x | x held low floats when d falls during clk high, and M3 turning off left it at -0.16 V. M16 (S and D both on x) is half of M3 and turns on as s1 rises, so it takes that charge back. |
| M17, dummy on y, gate d | y | An evaluated y floats low when d rises during clk high, and M5 turning off (x falling) left it at -0.15 V. M17 is half of M5 and turns on with d, just before x falls. |

The next-state gate had the same kind of fault. Its pull-down now has q2 at the rail and m next to d0, because q2 only falls while m is high, so sn is never left floating at vss in either ratio. Its pull-up cannot be ordered safely for both ratios, so M5 at the rail was halved and sp carries a gate capacitor of about 5 fF (M11). The nand that makes m was widened so that m holds its level against the coupling from d0.

These devices cost current, clock load and speed. At tt the block draws 68 uA at 800 MHz instead of 43 uA and the clock sees 41 fF instead of 32 fF, mostly the gates of M13. The highest clock at slow fell from 3.07 to 2.23 GHz (by 8), which still leaves 2.3 times the 950 MHz that the architecture asks for (Results below). Note that the two dummies depend on the order of events in a shift register of these flops (d changes only just after the rising clock). A flop clocked with d changing late in clk low would lose that protection.

The clock input is the largest load on the feedback converter, about 41 fF including 4 fF of clock wire (measured as the charge drawn from the clock source on a rising edge, below).

## nbc_refrx

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V CMOS supply |
| pad | in | 100 MHz reference from a 50 ohm source, behind the pad |
| out | out | CMOS reference to the PFD's dither delay and the TDC's retiming clock |

The input is an inverter (M1, M3) whose output s is held by a weak inverter from a, the next node (M2, M4), so s and a form a latch that the pad must overpower. The feedback moves the upper threshold up and the lower one down, by about 0.17 V each, and three inverters bring s to out, so out follows pad in polarity. The pad is slow (1 pF behind 50 ohm, with 200 ps source edges gives about 130 ps from 20 to 80%), and the hysteresis of about 0.34 V keeps a slow or noisy edge from making two.

Every node of this receiver is driven at all times. The six-transistor Schmitt trigger that was here before left its stack nodes and its output nearly floating while the pad crossed the hysteresis band, and the pad's own edge pushed them past the rails (sp reached 1.38 V at tt). The middle inverter (M7, M8) has a taper of only 1.5, so b moves more slowly and the output stage does not kick out past the rails at fast. The output stage drives 20 fF on the bench with edges of about 35 ps.

## nbc_drv

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V CMOS supply |
| in | in | 1.4 or 1.6 GHz CMOS clock from the I or Q converter |
| out | out | clk_i or clk_q into 150 fF |

Four inverters with a taper of 3 (PMOS twice the NMOS) go from about 2 fF at the input to a 27/13.5 um output stage. The chain does not invert, and the top uses the same subcircuit for I and Q so both see equal delay.

## Testbench

bench/cmos.py writes the decks into runs/cmos/CORNER/ (or under the folder given with `--workdir`) and runs them with bench/spice.py, one at a time. C is tt, slow or fast, or one of the crossings that bench/spice.py defines (slow-cold, fast-hot-low, slow-passives-fast, fast-passives-slow). The clocks come from 50 ps PULSE edges through 200 ohm as a stand-in for the converter's output, and the reference through 50 ohm into 1 pF as given in the architecture. The division check counts clock rising edges between consecutive rising out edges and passes when the last five periods are each exactly 7 or 8. Edges need a full swing through 30% and 70% of vdd, so any glitch that crosses both counts as an edge.

The tspc, refrx and drv benches also write every net of the block's devices and report the largest voltage across any pair of terminals of any lv device, as the model bench's device-voltage row does (its device walk and limit are reused). The divider is judged over the last 70% of each run, the driver over the last 70% and the receiver over the whole run. The measurement code has its own tests in tests/test_cmos_measure.py.

| Command | Runs |
|---|---|
| `python3 bench/cmos.py tspc --corner C` | 700 MHz by 7, 800 MHz by 8 and 950 MHz by both, with supply current, out levels, clock load and device voltages |
| `python3 bench/cmos.py scan --corner C` | highest working clock of both ratios: steps of 25% from 950 MHz until a ratio fails, then four bisections |
| `python3 bench/cmos.py start --corner C` | every one of the 16 counter states forced by .ic at t = 0, in both modes |
| `python3 bench/cmos.py refrx --corner C` | pad to out at 100 MHz, edges, thresholds from a slow triangle, supply current and device voltages |
| `python3 bench/cmos.py drv --corner C` | 1.6 GHz into 150 fF, edges, levels, supply current, power and device voltages |

Netlists must be built first (`make build/netlist/nbc_tspc78.spice build/netlist/nbc_refrx.spice build/netlist/nbc_drv.spice`).

## Results

All are schematic runs. The decks are in /work/runs/cmos/CORNER/ (bench/cmos.py with `--workdir /work/runs/cmos`) under the name given, and the crossings are in folders of their own names beside them.

### nbc_tspc78

| Corner | 700 MHz by 7 | 800 MHz by 8 | 950 MHz by 7 | 950 MHz by 8 | Highest clock by 7 | Highest clock by 8 |
|---|---|---|---|---|---|---|
| tt | pass, 64.1 uA | pass, 67.7 uA | pass, 86.0 uA | pass, 78.7 uA | 3.153 GHz | 3.109 GHz |
| slow | pass, 60.8 uA | pass, 63.9 uA | pass, 81.8 uA | pass, 74.9 uA | 2.256 GHz | 2.225 GHz |
| fast | pass, 67.5 uA | pass, 71.7 uA | pass, 90.7 uA | pass, 83.0 uA | 4.406 GHz | 4.285 GHz |

Decks: tspc_700mhz.spice, tspc_800mhz.spice, tspc_950mhz.spice and tspc_scan_*.spice. The currents are the block's own supply at the corner's vdd, averaged over 56 clocks. The highest clock is the last passing point of the scan, which resolves about 1.5%. At slow the first failing step was 2.320 GHz, where both ratios count long periods (9 and 10 clocks), and the bisection found the first failure by 7 at 2.288 GHz and by 8 at 2.256 GHz. Every ratio passed at every step below its limit, so the slow corner has 2.3 times the clock needed at 950 MHz and 2.8 times the 800 MHz of the 3.2 GHz mode. Note that above about 4 GHz the bench clock (50 ps edges) is close to a triangle, so the tt and fast limits also depend on the source.

The devices added against the rail excursions cost speed and current. Before them the divider reached 3.38 GHz by 7 and 3.07 GHz by 8 at slow in the scan recorded with that design (its run folder is no longer kept) and drew 43 uA at 800 MHz at tt (/work/runs/cmos/exp/base/runs/tt), and in the model bench's ring deck its clock to feedback edge at tt grew from 89 to 111 ps (band 16, fine 128, /work/runs/cmos/before/delay/tt and /work/runs/cmos/delay/tt). The heavier clock also slowed the converter's edge into the divider by 5 ps (284 to 289 ps from I to the divider's clock).

On out, the highest level while low was 0.17 V at tt, 0.16 V at slow and 0.14 V at fast (800 MHz by 8), and the lowest level while high was within 6 mV of vdd. The clock load was 38 to 42 fF over the corners, up from 31 to 35 fF, mostly the gates of M13.

The start bench forced each of the 16 states of q0 to q3 through the qb nodes at t = 0 at tt (tspc_start_700mhz.spice by 7, tspc_start_800mhz.spice by 8). All 16 reached the right count in both modes, every one after at most three output periods, and the first periods differed from state to state (from 2 to 8 clocks), so the forced states did take. The start bench has not been run at slow or fast.

### nbc_refrx

| Corner | pad to out, rise | pad to out, fall | out 20 to 80% rise / fall | Thresholds up / down | Supply current |
|---|---|---|---|---|---|
| tt | 218 ps | 217 ps | 36 / 32 ps | 0.78 / 0.44 V | 9.0 uA |
| slow | 291 ps | 288 ps | 50 / 45 ps | 0.76 / 0.40 V | 8.2 uA |
| fast | 169 ps | 164 ps | 26 / 24 ps | 0.81 / 0.49 V | 9.8 uA |

Deck: refrx.spice. The delay runs from the pad crossing vdd/2 to out crossing vdd/2, so it includes the pad's own slope above the middle up to the upper threshold. The Schmitt trigger that this receiver replaced took 245 / 251 ps at tt with the same thresholds within 20 mV. Its jitter has not been simulated on this bench. The input-referred noise sits at the same thresholds on the same pad slope, and the slower internal edge b adds a little.

### nbc_drv

| Corner | in to out, rise / fall | 20 to 80% rise / fall | 10 to 90% rise / fall | Supply current | Power, one driver |
|---|---|---|---|---|---|
| tt | 200 / 201 ps | 38 / 35 ps | 56 / 50 ps | 0.614 mA | 0.74 mW |
| slow | 277 / 276 ps | 52 / 49 ps | 78 / 70 ps | 0.573 mA | 0.65 mW |
| fast | 148 / 148 ps | 27 / 26 ps | 41 / 38 ps | 0.656 mA | 0.83 mW |

Deck: drv.spice. Two drivers take 1.47 mW at typical, against 3.6 mW in the power budget. The output overshoots the rails by the charge its gate couples through, and at fast it spans -0.026 to 1.298 V on a 1.26 V supply.

### Device voltages

The largest voltage across any two terminals of any lv device, against the 1.32 V limit. The testbench column is the worst of the block's runs above (tspc is the worst of its three decks). The model bench column is the same check in the model bench's ring deck (bench/model_soa.py, the four cases of band 0 and 31 with fine 0 and 255), restricted to the block's own devices. Those runs are in /work/runs/cmos/soa/CORNER, and the ones before the change in /work/runs/cmos/before/soa/CORNER.

| Block | Corner | Testbench | Model bench | Model bench, before the change |
|---|---|---|---|---|
| nbc_tspc78 | tt | 1.304 V | 1.297 V | 1.440 V |
| nbc_tspc78 | slow | 1.256 V | 1.208 V | 1.351 V |
| nbc_tspc78 | fast | 1.359 V | 1.330 V | 1.515 V |
| nbc_refrx | tt | 1.257 V | 1.256 V | 1.380 V |
| nbc_refrx | slow | 1.207 V | 1.205 V | 1.339 V |
| nbc_refrx | fast | 1.307 V | 1.313 V | 1.409 V |
| nbc_drv | tt | 1.250 V | 1.257 V | 1.257 V |
| nbc_drv | slow | 1.193 V | 1.193 V | 1.193 V |
| nbc_drv | fast | 1.308 V | 1.316 V | 1.316 V |

At slow the model bench's case of band 0 and fine 255 stops with six ring cycles where it needs seven, before and after, so the slow figures cover three cases. The divider is still 10 mV over the limit at fast in the model bench and 39 mV over on its own bench, on M5 between x and a y that the rising clock lifts (see doc/failures/cmos-tspc-inner-node-overshoot.md). The driver was not changed and keeps 4 mV at fast.

### Crossings

The tspc, refrx and drv benches at each crossing of the corner ranges, run once. Every ratio divided correctly at 700, 800 and 950 MHz in each.

| Crossing | nbc_tspc78, 800 MHz by 8 | nbc_tspc78, device voltage | nbc_refrx, delay rise / fall | nbc_refrx, thresholds | nbc_refrx, device voltage | nbc_drv, delay rise / fall | nbc_drv, device voltage |
|---|---|---|---|---|---|---|---|
| slow-cold | pass, 62.9 uA | 1.274 V | 293 / 291 ps | 0.83 / 0.33 V | 1.231 V | 267 / 268 ps | 1.206 V |
| fast-hot-low | pass, 66.4 uA | 1.236 V | 199 / 190 ps | 0.72 / 0.47 V | 1.177 V | 184 / 182 ps | 1.178 V |
| slow-passives-fast | pass, 63.2 uA | 1.258 V | 288 / 285 ps | 0.76 / 0.40 V | 1.208 V | 274 / 273 ps | 1.195 V |
| fast-passives-slow | pass, 72.6 uA | 1.358 V | 171 / 166 ps | 0.81 / 0.49 V | 1.306 V | 150 / 150 ps | 1.307 V |

The divider is over the limit at fast-passives-slow as at fast, since the passives change little in it. Everything else works and stays inside 1.32 V at the crossings.

### Supply current at tt

| Block | Condition | Current | Power |
|---|---|---|---|
| nbc_tspc78 | 800 MHz by 8 | 67.7 uA | 81 uW |
| nbc_refrx | 100 MHz, 20 fF | 9.0 uA | 11 uW |
| nbc_drv, one | 1.6 GHz, 150 fF | 0.614 mA | 0.74 mW |

### Run time

One ngspice run at a time on one thread. A nominal divider deck (two dividers, 72 clocks) takes about 15 s, a scan point the same, the 16-state start deck The start bench forced each of the 16 states of q0 to q3 through the qb nodes at t = 0 at tt (tspc_start_700mhz.spice by 7, tspc_start_800mhz.spice by 8). All 16 reached the right count in both modes, every one after at most three output periods, and the first periods differed from state to state (from 2 to 8 clocks), so the forced states did take. The start bench has not been run at slow or fast.TIME, a receiver deck 10 s and a driver deck 2 s.
