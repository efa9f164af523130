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

With div8 high this is the plain twisted ring (d0 = not q3) with one extra term that breaks the parasitic cycle, so it counts 0000, 1000, 1100, 1110, 1111, 0111, 0011, 0001. With div8 low the gate becomes nor(q2, q3), which drops the state 0000 and counts by 7. We checked all 16 states of both ratios by enumeration: every state joins the main cycle within five clocks, so the divider needs no reset. q3 is high for four clocks in both ratios.

The counter's own q3 is never sent out. A separate retiming flop (nbc_tspc78_outflop) samples q3 on the next clock, so the rising out edge comes from clk through two stages only: the retiming flop's third stage (qb falls as soon as clk rises, since y is already precharged) and its output inverter. The counter logic has no part in that edge, and the output inverter is sized for the PFD's flip-flop clock pin and its wire (10 fF on the bench).

Each flop is the nine-transistor positive-edge TSPC with a static inverter after its dynamic qb node. A known hazard of this flop is the dip on qb at the rising clock while it holds a high level, before the precharged y node has discharged. We keep stage 2 (M5, M6) wider than stage 3 (M8, M9), so y falls first and the dip stays small. The testbench measures what is left of it on out as the highest level while out is low and the lowest while it is high, away from the edges.

The clock input is the largest load on the feedback converter, about 32 fF including 4 fF of clock wire (measured as the charge drawn from the clock source on a rising edge, below).

## nbc_refrx

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V CMOS supply |
| pad | in | 100 MHz reference from a 50 ohm source, behind the pad |
| out | out | CMOS reference to the PFD's dither delay and the TDC's retiming clock |

A six-transistor Schmitt trigger reads the pad, and three inverters with a taper of about 2.5 bring it to out, so out follows pad in polarity. The pad is slow (1 pF behind 50 ohm, with 200 ps source edges gives about 130 ps from 20 to 80%), and the hysteresis of about 0.3 V keeps a slow or noisy edge from making two. The feedback devices M5 and M6 set it. The output stage drives 20 fF on the bench with edges near 30 ps.

## nbc_drv

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V CMOS supply |
| in | in | 1.4 or 1.6 GHz CMOS clock from the I or Q converter |
| out | out | clk_i or clk_q into 150 fF |

Four inverters with a taper of 3 (PMOS twice the NMOS) go from about 2 fF at the input to a 27/13.5 um output stage. The chain does not invert, and the top uses the same subcircuit for I and Q so both see equal delay.

## Testbench

bench/cmos.py writes the decks into runs/cmos/CORNER/ and runs them with bench/spice.py, one at a time. The clocks come from 50 ps PULSE edges through 200 ohm as a stand-in for the converter's output, and the reference through 50 ohm into 1 pF as given in the architecture. The division check counts clock rising edges between consecutive rising out edges and passes when the last five periods are each exactly 7 or 8. Edges need a full swing through 30% and 70% of vdd, so any glitch that crosses both counts as an edge. The measurement code has its own tests in tests/test_cmos_measure.py.

| Command | Runs |
|---|---|
| `python3 bench/cmos.py tspc --corner C` | 700 MHz by 7, 800 MHz by 8 and 950 MHz by both, with supply current, out levels and clock load |
| `python3 bench/cmos.py scan --corner C` | highest working clock of both ratios: steps of 25% from 950 MHz until a ratio fails, then four bisections |
| `python3 bench/cmos.py start --corner C` | every one of the 16 counter states forced by .ic at t = 0, in both modes |
| `python3 bench/cmos.py refrx --corner C` | pad to out at 100 MHz, edges, thresholds from a slow triangle, supply current |
| `python3 bench/cmos.py drv --corner C` | 1.6 GHz into 150 fF, edges, levels, supply current and power |

Netlists must be built first (`make build/netlist/nbc_tspc78.spice build/netlist/nbc_refrx.spice build/netlist/nbc_drv.spice`).

## Results

All are schematic runs. The decks are in runs/cmos/CORNER/ under the name given.

### nbc_tspc78

| Corner | 700 MHz by 7 | 800 MHz by 8 | 950 MHz by 7 | 950 MHz by 8 | Highest clock by 7 | Highest clock by 8 |
|---|---|---|---|---|---|---|
| tt | pass, 41.8 uA | pass, 43.0 uA | pass, 56.3 uA | pass, 50.4 uA | 4.66 GHz | 4.29 GHz |
| slow | pass, 39.6 uA | pass, 40.7 uA | pass, 53.1 uA | pass, 47.5 uA | 3.38 GHz | 3.07 GHz |
| fast | pass, 44.3 uA | pass, 45.8 uA | pass, 59.7 uA | pass, 53.5 uA | 6.25 GHz | 5.91 GHz |

Decks: tspc_700mhz.spice, tspc_800mhz.spice, tspc_950mhz.spice and tspc_scan_*.spice. The currents are the block's own supply at the corner's vdd, averaged over 56 clocks. The highest clock is the last passing point of the scan, which resolves about 1.5%. At slow the first failing step was 3.625 GHz, where both ratios count long periods (9 and 10 clocks), and the bisection found the first failure by 8 at 3.109 GHz and by 7 at 3.428 GHz. Division by 8 fails first because its next-state path has the extra nand of q0 and div8. Note that above about 4 GHz the bench clock (50 ps edges) is close to a triangle, so the tt and fast limits also depend on the source. Every ratio passed at every step below its limit, and the slow corner has more than three times the margin needed at 950 MHz.

On out, the highest level while low was 0.11 V at tt, 0.09 V at slow and 0.15 V at fast (800 MHz by 8), and the lowest level while high was within 6 mV of vdd. The clock load was 31 to 35 fF over the corners.

The start bench forced each of the 16 states of q0 to q3 through the dynamic qb nodes at t = 0 at tt (tspc_start_700mhz.spice by 7, tspc_start_800mhz.spice by 8). All 16 reached the right count in both modes, every one within three output periods, and the first periods differed from state to state (from 1 to 8 clocks), so the forced states did take. The start bench has not been run at slow or fast.

### nbc_refrx

| Corner | pad to out, rise | pad to out, fall | out 20 to 80% rise / fall | Thresholds up / down | Supply current |
|---|---|---|---|---|---|
| tt | 245 ps | 251 ps | 29 / 27 ps | 0.78 / 0.46 V | 9.6 uA |
| slow | 321 ps | 335 ps | 40 / 38 ps | 0.76 / 0.41 V | 9.0 uA |
| fast | 193 ps | 191 ps | 21 / 20 ps | 0.80 / 0.50 V | 10.5 uA |

Deck: refrx.spice. The delay runs from the pad crossing vdd/2 to out crossing vdd/2, so it includes the pad's own slope above the middle up to the upper threshold.

### nbc_drv

| Corner | in to out, rise / fall | 20 to 80% rise / fall | 10 to 90% rise / fall | Supply current | Power, one driver |
|---|---|---|---|---|---|
| tt | 200 / 201 ps | 38 / 35 ps | 56 / 50 ps | 0.614 mA | 0.74 mW |
| slow | 277 / 276 ps | 52 / 49 ps | 78 / 70 ps | 0.573 mA | 0.65 mW |
| fast | 148 / 148 ps | 27 / 26 ps | 41 / 38 ps | 0.656 mA | 0.83 mW |

Deck: drv.spice. Two drivers take 1.47 mW at typical, against 3.6 mW in the power budget. The output overshoots the rails by the charge its gate couples through. At fast it spans -0.026 to 1.298 V on a 1.26 V supply, so the largest device voltage is 1.298 V, 22 mV inside the 1.32 V limit of the lv devices.

### Supply current at tt

| Block | Condition | Current | Power |
|---|---|---|---|
| nbc_tspc78 | 800 MHz by 8 | 43.0 uA | 52 uW |
| nbc_refrx | 100 MHz, 20 fF | 9.6 uA | 12 uW |
| nbc_drv, one | 1.6 GHz, 150 fF | 0.614 mA | 0.74 mW |

### Run time

One ngspice run at a time on one thread. A nominal divider deck (two dividers, 72 clocks) takes about 30 s, a scan point the same, the 16-state start deck about 7 minutes (413 s by 7, 427 s by 8), a receiver deck 15 s and a driver deck 3 s.
