# Loop logic (nbc_logic)

The logic runs on the 100 MHz reference. In this first version it drives the preset band and
closes the fine loop as soon as reset is released: the TDC word is turned into a phase error, a PI
filter makes a fine code with six fraction bits, and a first-order sigma-delta sends the integer
part to the DCO. A 3-bit dither moves the reference edge inside the PFD so that the TDC stays linear
in lock. The sequencer, band search, trim, lock detection and registers will be added around the
same blocks.

| Module | File | Function |
|---|---|---|
| nbc_logic | rtl/nbc_logic.sv | top level, presets, wiring |
| nbc_logic_reset | rtl/nbc_logic_reset.sv | two-flop reset synchroniser |
| nbc_logic_dither | rtl/nbc_logic_dither.sv | bit-reversed dither count and its one-cycle history |
| nbc_logic_decode | rtl/nbc_logic_decode.sv | TDC count, saturation, signed error |
| nbc_logic_pi | rtl/nbc_logic_pi.sv | PI filter, acquisition gains, clamps |
| nbc_logic_sdm | rtl/nbc_logic_sdm.sv | sigma-delta to the 8-bit fine code |
| nbc_logic_cosim | rtl/nbc_logic_cosim.sv | packed ports for ngspice d_cosim |

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | reference clock, rising edge active |
| rst_n | in | asynchronous reset, released on the second rising clk edge after it goes high |
| tdc_therm[47:0] | in | TDC thermometer (tk = 1 if the start edge passed tap k), retimed on the falling reference edge |
| tdc_sign | in | 1 when the reference led the feedback edge (DCO slow) |
| band[4:0] | out | band code, BAND_PRESET |
| fine[7:0] | out | integer fine code from the sigma-delta, registered |
| div8 | out | 1 for N = 32, 0 for N = 28 |
| dither[2:0] | out | reference delay in eighths of a TDC stage, registered |

## Parameters

| Parameter | Format | Default | Meaning |
|---|---|---|---|
| MODE | 0 or 1 | 1 | 0 gives N = 28 (div8 = 0), 1 gives N = 32 (div8 = 1) |
| BAND_PRESET | 5-bit unsigned | 16 | band code after reset |
| FINE_PRESET | 14-bit unsigned, 8.6 | 8192 (code 128.0) | centre code c0 of the filter and fine output in reset |
| INT_PRESET | signed, 8.6 | 0 | integrator after reset, added to c0 |
| KP | 12-bit unsigned, 2.10 | 227 (0.2217) | proportional gain in fine codes per TDC step |
| KI | 12-bit unsigned, 0.16 | 213 (0.00325) | integral gain in fine codes per TDC step per cycle |

A value outside its field stops elaboration. In 8.6 format the code is the value divided by 64, so
FINE_PRESET = 8192 is code 128 and INT_PRESET = -640 moves the start down by ten codes.

The defaults follow from the loop design with G = 0.198 TDC steps per code per cycle (1.9 MHz per
code at 3.2 GHz held for 10 ns moves the feedback edge by 5.94 ps, and the TDC step is 30 ps):

    Kp = 2π (0.7 MHz / 100 MHz) / 0.198 = 0.222 codes per step    KP = 0.222 × 1024 = 227
    Ki = Kp · 2π (0.233 MHz / 100 MHz) = 0.00326 codes per step   KI = 0.00326 × 65536 = 213

The largest settings are 4.0 codes per step for Kp and 0.0625 for Ki, which covers G down to about
0.011. The trim will later replace these parameters with registers of the same format.

## Phase error

The decoder counts the ones in the thermometer, so a bubble moves the count by one step at most and
never past the true edge. The error in eighths of a TDC step is

    e8 = s (8n + 4) + d

with n the count, s = +1 when tdc_sign = 1 and -1 otherwise, and d the dither value that delayed the
measured reference edge. The reference is delayed by d/8 of a stage, so the TDC reads the phase d/8
of a step low and we add it back. The count saturates at n = 48 (all ones), and e8 then lies between
-388 and 395.

The dither output changes just after each rising edge, and the TDC word that arrives at a rising
edge was measured on the edge before. The value that delayed that edge is therefore the one output
two registers back, which nbc_logic_dither keeps as dither_applied. The dither sequence is the
bit-reversed count 0, 4, 2, 6, 1, 5, 3, 7, so every value comes once in eight cycles.

## Filter

Each rising edge computes

    fine_code[k] = c0 + Kp e[k] + I[k],    I[k] = I[k-1] + Ki e[k]

with the error of the word at that edge. The proportional product has its LSB at 2^-13 code and the
integrator at 2^-19 code (the KI LSB times the 1/8 step of the error), in 31 bits. The sum is
rounded to 1/64 code and clamped to 0 to 255 63/64. The integrator is clamped so that c0 + I stays
inside the same range, to avoid wind-up at either end.

While the TDC is saturated, and for eight unsaturated cycles after it, Kp is four times and Ki
sixteen times larger (boost). The ninth unsaturated cycle uses the normal gains again. The example
below shows the codes that one word gives from reset with the defaults.

| TDC word | e (steps) | Kp e | Ki e | fine_code | fine |
|---|---|---|---|---|---|
| n = 20, sign = 1 | +20.5 | +4.544 | +0.067 | 8487 (132.61) | 132 |
| n = 20, sign = 0 | -20.5 | -4.544 | -0.067 | 7897 (123.39) | 123 |
| n = 48, sign = 1 (boost) | +48.5 | +43.0 | +2.52 | 11106 (173.53) | 173 |

The sigma-delta adds a 6-bit residue to fine_code and sends the integer part, keeping the new
fraction as residue. A carry past code 255 is dropped, so the output stays at 255.

## Timing

The filter, decode and sigma-delta are one combinational path from tdc_therm and tdc_sign to the
fine, integrator and residue registers. The TDC word changes on the falling reference edge, so this
path has half a cycle (5 ns), and the flow must constrain the TDC inputs as arriving at the falling
edge. We keep it in one cycle because the loop design counts 1.5 cycles of latency from the sampling
edge, and a pipeline register would add a full cycle.

## Co-simulation in ngspice

bench/logic.py builds and connects the logic for d_cosim with Icarus:

    import logic
    vvp = logic.build_cosim("runs/loop", MODE=1, BAND_PRESET=12, FINE_PRESET=8192, KP=227, KI=213)
    lines = logic.cosim_lines(vvp, clk="ref", rst_n="rst_n", tdc_therm=[f"t{k}" for k in range(48)],
                              tdc_sign="sign", band=[f"band{k}" for k in range(5)],
                              fine=[f"fine{k}" for k in range(8)], div8="div8",
                              dither=[f"dith{k}" for k in range(3)], name="logic", vdd="{vdd}")

build_cosim compiles rtl/*.sv with `iverilog -g2012 -s nbc_logic_cosim` and one `-P` for each
parameter given, and names the .vvp after the parameters. cosim_lines returns three instances and
their models:

| Instance | Model settings |
|---|---|
| adc_bridge, 51 inputs | in_low = in_high = vdd/2, rise_delay = fall_delay = 1 ps |
| d_cosim | simulation="ivlng", sim_args = the .vvp path, delay = 0 |
| dac_bridge, 17 outputs | out_low = 0, out_high = vdd, out_undef = vdd/2, t_rise = t_fall = edge (50 ps) |

vdd can be a number or a deck expression. The digital nodes are named NAME_din0 to NAME_din50 and
NAME_dout0 to NAME_dout16. The d_cosim shim maps the first node of a port to its top bit, so the
input list runs tdc_sign, t47 to t0, rst_n, clk (din[50] to din[0]) and the output list runs
dither[2:0], div8, fine[7:0], band[4:0]. The shim also holds each port in one 32-bit word, so the
wrapper splits din into din_high[50:32] and din_low[31:0] (see the failure note on the cosim port
width). Note that the adc_bridge adds up to one time step of jitter to clk, which is harmless here
because the TDC word settles half a cycle before the edge that samples it.

## Verification

The tests run with `python3 -m pytest tests/test_logic_*.py` from the project root.

| Test file | What it checks |
|---|---|
| test_logic_reference.py | cycle model exact to the bit, against hand sums, signs, boost timing, dither order and clamps |
| test_logic_build.py | Yosys synthesis (read_slang, synth) with no latch, the latch check itself, -P overrides, instance lines |
| test_logic_tb.py | Icarus testbench: no unknown output from reset on, RTL equal to the cycle model for 600 cycles, loop settling |
| test_logic_cosim.py | ngspice deck with d_cosim and bridges: every output code equal to the cycle model, direction and boost gains |

The Icarus testbench (tests/tb/nbc_logic_tb.sv) closes the loop around a sampled phase model. Each
reference cycle the phase error grows by G (code_lock - fine), the TDC quantises it after the dither
delay, and the word is presented at the falling edge. The settling cases all start from reset with
FINE_PRESET = 128 and were run with 1500 cycles each (runs/logic/tb):

| Case | G | Start phase (steps) | code_lock | Settled within 1 step after (cycles) | Limit |
|---|---|---|---|---|---|
| typical | 0.2 | 7.8 | 131.3 | 155 | 300 |
| jitter 0.5 step rms | 0.2 | 7.8 | 131.3 | 151 | 300 |
| saturated start | 0.2 | 60 | 140 | 203 | 400 |
| fast TDC | 0.3 | -30 | 110 | 188 | 400 |
| low gain | 0.1 | -30 | 110 | 383 | 700 |

In every case the rms phase over the last 500 cycles is below 0.3 step and the mean fine code over
the last 512 cycles is within 0.05 code of code_lock.

The cosim deck (runs/logic/cosim/cosim.spice) feeds a clock, rst_n and fixed TDC words through
100 ohm and 10 fF with 50 ps edges. It holds a word for 10 to 24 cycles at a time (n = 20 up, 48 up,
10 up, 48 down, 20 down). Every fine and dither code after each rising edge matches the cycle model,
the code rises on every saturated cycle with sign 1 and falls on every one with sign 0, the step
into saturation is 34 to 43 codes (4 Kp), the saturated slope is 2.2 to 2.9 codes a cycle (16 Ki),
and the gains drop back on the ninth calm cycle.
