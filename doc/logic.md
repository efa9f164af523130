# Loop logic (nbc_logic)

The logic runs on the 100 MHz reference clock, with a small part on the feedback clock. After reset
it waits for a start write, then waits for the bias and DCO, finds the band by counting feedback
edges, presets the fine code from two more counts while it reads the TDC's step in calibration mode,
closes the loop with acquisition gains, centres the band, measures the fine gain G, sets Kp and Ki
from it and declares lock after 64 clean cycles. Every step that waits on the loop or the TDC has a
bound in cycles, and a calibration that cannot succeed stops in FAIL with cal_fail set. In tracking the PI filter turns each TDC word into
an 8.6 fine code, and a first-order sigma-delta sends its integer part to the DCO. A word measured
at rising edge k sets the fine code at rising edge k + 2, so the loop has 2.5 cycles of latency. A
watchdog on the feedback clock raises lol when the reference stops.

| Module | File | Function |
|---|---|---|
| nbc_logic | rtl/nbc_logic.sv | top level: TDC input register, dither, registers, pins |
| nbc_logic_sequencer | rtl/nbc_logic_sequencer.sv | start-up, band search, preset, centring, gain trim, TDC reads, gains, lock, slip |
| nbc_logic_reset | rtl/nbc_logic_reset.sv | two-flop reset synchroniser, one on each clock |
| nbc_logic_decode | rtl/nbc_logic_decode.sv | TDC count, saturation, signed error with the dither added back |
| nbc_logic_pi | rtl/nbc_logic_pi.sv | PI filter, acquisition gear, freeze, clamps |
| nbc_logic_sdm | rtl/nbc_logic_sdm.sv | sigma-delta to the 8-bit fine code |
| nbc_logic_counter | rtl/nbc_logic_counter.sv | feedback edge counter in Gray code and its crossing |
| nbc_logic_watchdog | rtl/nbc_logic_watchdog.sv | reference watchdog on the feedback clock, lol handshake |
| nbc_logic_divider | rtl/nbc_logic_divider.sv | remainder path of the 32/16 restoring divider shared by the sequencer |
| nbc_logic_cosim | rtl/nbc_logic_cosim.sv | ngspice d_cosim wrapper, for benches only |

The flow and the synthesis check read every rtl/nbc_logic*.sv except nbc_logic_cosim.sv
(bench/logic.py `synthesis_sources()` gives the list). With the default parameters nbc_logic is the
product. The PRESET parameters set the reset state to the one at loop closure, which only the cosim
wrapper and the testbenches use.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | in | reference clock (ref_clk), rising edge active |
| rst_n | in | asynchronous reset, released on the second rising clk edge after it goes high (and on the second fb_clk edge in that domain) |
| fb_clk | in | feedback clock from the TSPC divider; rising edges are counted, the watchdog samples on falling edges |
| tdc_therm[47:0] | in | capture flop outputs t0..t47 (tk = 1 once the start edge passed tap k), taken on the falling clk edge |
| tdc_sign | in | 1 when the reference came first (feedback late), taken on the falling clk edge |
| tdc_toggle | in | flips once per capture, retimed on the falling edge outside the logic; taken on the rising clk edge |
| reg_wr | in | register write strobe, sampled on the rising clk edge |
| reg_addr[2:0] | in | register address |
| reg_wdata[15:0] | in | write data |
| reg_rdata[15:0] | out | readback of the addressed register, combinational from reg_addr |
| band[4:0] | out | DCO band, registered on the rising edge; a higher code is slower |
| fine[7:0] | out | DCO fine code from the sigma-delta, registered on the rising edge; a higher code is faster |
| div8 | out | 1 for N = 32 (mode 1), 0 for N = 28 (mode 0) |
| dither[2:0] | out | reference delay in eighths of a stage, registered on the falling edge |
| cal | out | calibration mode, registered on the rising edge |
| lock | out | lock flag gated by lol |
| lol | out | loss of lock, from the feedback domain or held by the sequencer |

Every output, reg_rdata at every address included, is known from the moment rst_n falls.

## Registers

Every register is 16 bits wide. A write takes effect at the rising clk edge with reg_wr = 1. Bits
not listed read 0 and ignore writes, and so do the reserved addresses 6 and 7.

| Address | Register | Bits | Field | Access | After reset |
|---|---|---|---|---|---|
| 0 | CTRL | 0 | start | W, reads 1 once started | 0 |
| | | 1 | mode (0: N = 28, 1: N = 32) | W with start only, see below | 0 |
| | | 2 | hold | R/W | 0 |
| 1 | STATUS | 0 | lock (as on the pin) | R | 0 |
| | | 1 | lol | R | 0 |
| | | 2 | band_fail | R | 0 |
| | | 3 | slip, sticky until read | R | 0 |
| | | 7:4 | sequencer state (table below) | R | 0 |
| | | 8 | locked once since reset | R | 0 |
| | | 9 | cal_fail | R | 0 |
| | | 11:10 | fail_step, the calibration step that failed (table below), valid with cal_fail | R | 0 |
| 2 | BAND | 4:0 | band in use | R | 16 |
| | | 9:5 | window low, lowest allowed band | R/W | 0 |
| | | 14:10 | window high, highest allowed band | R/W | 31 |
| 3 | FINE | 13:0 | fine code given to the sigma-delta, 8.6 | R | 8192 (128.0) |
| 4 | TRIM_GAIN | 15:0 | G, TDC steps per code per reference cycle, 4.12 | R | 0 |
| 5 | TRIM_TDC | 15:0 | TDC steps per DCO period, in eighths (13.3) | R | 0 |
| 6, 7 | reserved | | | reads 0, writes ignored | 0 |

Mode is taken from the first write to CTRL with start = 1 after reset. Mode written without start,
or with start after the sequencer has started, changes nothing until the next reset, and CTRL reads
back the mode in use. Every CTRL write sets hold from its bit 2. A later write with start = 1
restarts the band search only from the FAIL state, with the same mode.

band_fail and cal_fail stay set in FAIL and are cleared by the start write that leaves it, and
fail_step with them. At most one of the two is set.

| fail_step | Step | Failed because |
|---|---|---|
| 0 | PRESET | fewer than 64 good I period reads in 512 cycles |
| 1 | ACQUIRE | no 16 clean words with the gear off within 512 cycles, after a centring move or once centred |
| 2 | TRIM | three trims in a row gave no plausible G |
| 3 | SETTLE | no lock within 1024 cycles |

A STATUS read is a rising clk edge with reg_addr = 1 and reg_wr = 0. reg_rdata shows slip before
that edge, and the edge clears it unless a new slip sets it at the same edge. A bench that is not
reading STATUS should leave reg_addr elsewhere (the testbenches park it at 6).

The window is compared with the band found at the end of the search. A window with low above high
sets band_fail when the search would start, and no search is made. A window is therefore written
before start, and again before a restart from FAIL.

The window after reset (0 to 31) excludes no band, so an 80 or 120 MHz reference, which lies inside
the DCO's reach at every corner, locks without band_fail. A narrower window is taken from BAND read
after a lock on a known-good reference. The band of a frequency differs by corner (3.2 GHz lies at
band 10 at tt and band 3 at slow), so a window taken from one corner's band can set band_fail on a
good reference at another corner.

Examples: G = 0.198 reads TRIM_GAIN = 811. A TDC of 10.4 steps per DCO period reads TRIM_TDC = 83.

## Sequencer

| Code | State | What it does | Cycles |
|---|---|---|---|
| 0 | IDLE | waits for the start write; band 16, fine 128, cal 0 | |
| 1 | STARTUP | bias, DCO and dividers start | 100 |
| 2 | SEARCH | binary search of the band, five steps of 4 settling and 64 counted cycles at fine 128; on band 0 or 31 far off, one count of 128 cycles at the end of the fine range | 340 (408 when it ends on band 0, 132 more for the end count) |
| 3 | PRESET | counts of 128 cycles at fine 64 and 192, after 4 settling cycles each; 64 TDC reads of the I period meanwhile; two divisions | 334, at most 512 of reads and 70 more |
| 4 | ACQUIRE | loop closed, acquisition gear for 100 cycles, then waits for 16 clean cycles; after 512 cycles it goes to CENTRE, or to FAIL after a centring move or once centred | 100 to 512 |
| 5 | CENTRE | moves to the band whose code lies nearest fine 128, one ACQUIRE after each move | 0, or 168 and up to four more ACQUIREs |
| 6 | TRIM | fine gain G with the loop held: one held cycle, eight ramps of ±8 codes, 17 cycles each, then Kp and Ki; a G that is not plausible sends it back to ACQUIRE, at most twice | 140 |
| 7 | SETTLE | loop closed with the trimmed gains, 64 clean cycles with the gear off declare lock; FAIL after 1024 cycles | 64 to 1024 |
| 8 | TRACK | locked; one I period read every 1024 cycles | |
| 9 | HOLD | filter frozen, lock kept | |
| 10 | LOST | reference lost (lol from the watchdog), waits for the reference to return | |
| 11 | FAIL | band_fail or cal_fail set, lock low, DCO left on the band at fine 128, waits for a start write | |

A clean cycle is a new loop word that is not saturated and decodes to within 2 steps (in eighths,
|e8| ≤ 16). A new loop word is one whose toggle differs from the last and that was not measured
within one edge of an I period read.

### Calibration bounds

The bounds are counts of reference cycles, so they hold whatever the DCO does. Each is several
times the step's length in a good start (about 1,300 cycles from the start write to lock), so a
good start never comes near them and its lock within 20 us is not affected.

| Step | Bound | Length in a good start | On reaching the bound |
|---|---|---|---|
| PRESET, I period reads | 512 cycles with cal high | 66 (64 reads) | FAIL, fail_step 0 |
| ACQUIRE before centring | 512 cycles | 102 | CENTRE, and the count starts again |
| ACQUIRE after a centring move | 512 cycles | 102 | FAIL, fail_step 1 |
| CENTRE | three moves and one return | 168 and one move | TRIM on the band reached |
| TRIM | 3 trims, each after a new ACQUIRE | 1 trim of 140 | FAIL, fail_step 2 |
| SETTLE | 1024 cycles | 65, 164 after a loss of the reference | FAIL, fail_step 3 |

The SETTLE bound also applies when the loop re-acquires after a loss of the reference or after a
slip in tracking. There lol is already high, and it stays high in FAIL. A preset start (the cosim
wrapper) begins in SETTLE, so a bench that closes the loop from a preset must lock within 1024
cycles or it sees the DCO go to fine 128.

A start that runs each of these steps to one cycle short of its bound, with the search ending on
band 0 far off (the end count), four centring ACQUIREs and the three trims, locks about 6,400
cycles (64 us) after the start write. That figure is summed from the bounds, not run. With the reference running, no
start goes longer without lock or FAIL, which gives a harness its time-out. In the testbench the
failures came 9.5 us (reads), 16.7 us (ACQUIRE), 17.7 us (three trims) and 23.1 us (SETTLE) after
the start write.

In the Icarus testbench below, with a band step of 3%, a TDC step of 30 ps and the target between
bands 9 and 10, the sequence ran STARTUP 100 cycles, SEARCH 340, PRESET 334, ACQUIRE 102,
CENTRE 168 (one band moved), ACQUIRE 102, CENTRE 3, TRIM 140 and SETTLE 65, and lock came 13.55 us after the
start write in both modes. This is the sampled model of the testbench, not a transistor run.

### Band search

The band code is found MSB first, starting at 16. For each trial band the logic waits 4 cycles and
counts the rising fb_clk edges in the next 64 reference cycles. A count above 64 means the DCO is
too fast, so the bit stays set. After five steps the band lies within one band of the target. If
the search ends on band 0 without having counted it, band 0 gets a sixth step.

A search that ends on band 31 with a count above 64 by more than one band step (the count of band
30 less that of band 31, at least 1), or on band 0 with a count short of 64 by more than one band
step (the count of band 0 less that of band 1, at least 1), may still reach the target with the
fine code, because the fine range spans several band steps. The logic then counts that band for
128 cycles, after 4 settling cycles, at the end of its fine range: band 0 at fine 255 and band 31
at fine 0. One count in 128 is 0.78%, so a target 1% inside the reach passes and one 1% beyond it
fails. In the testbench's mode 1, for example, band 0 reaches 145.0 MHz at fine 255, and 143.6 MHz
locks on band 0 at code 237.6 while 146.5 MHz ends in FAIL. band_fail is set when

- band 0 at fine 255 counts fewer than 128 edges, or band 31 at fine 0 more than 128,
- the band found lies outside the window,
- in PRESET, the count at fine 192 does not exceed that at fine 64, or, on band 0 or 31 without
  the end count, the preset code falls outside 0 to 255.

After the end count the preset code is clamped to 0 to 255, since its extrapolation from the counts
at fine 64 and 192 is coarser than the end count.

The feedback edges are counted by a 10-bit Gray counter on fb_clk, which the reference domain
samples through two flops and converts back to binary into a third register. Only one bit changes per feedback edge, so
a sample is the old or the new count. A count is the difference of two samples 64 or 128 cycles
apart, so the crossing's latency cancels and the count is exact to one edge.

### Frequency preset and TDC read

With c64 and c192 the counts of 128 cycles at fine 64 and 192, the preset in 8.6 is

    fine_code = 4096 + 8192 (128 - c64) / (c192 - c64)

and the counted gain, with T the TDC steps per DCO period in eighths (TRIM_TDC),

    G (4.12) = N T (c192 - c64) / 32

which sets the acquisition gains. cal is high from the start of the preset until 64 reads are in.
A word measured at a rising edge while cal was high during the cycle before that edge is an I
period read (two DCO periods). Each read is decoded with its dither added back (e8 = 8n + 4 + d).
A read is dropped when it is saturated, has a count of zero or has sign 0. A zero count decodes to
at most 11 eighths with either sign (e8 = -4 + 7 = 3 on dither 7 with sign 0), so the logic takes
exactly the reads with e8 ≥ 12, and

    TRIM_TDC = (sum of 64 e8 + 64) / 128

The reads are taken at fine 64 of the band found, so TRIM_TDC differs from the value at the lock
frequency by the ratio of the two frequencies, less than 8%. The counted gain only sets the acquisition gains, and the background reads start
their own reference (see Tracking).

### Gains

    Kp (2.10) = 184477 / G (4.12)          Kp = 2π (0.70 MHz / 100 MHz) / G
    Ki (0.16) = (Kp · 961 + 512) / 1024    Ki = Kp · 2π (0.233 MHz / 100 MHz)

The division truncates and both are clamped to 12 bits (4095). For G = 0.2 (819) this gives Kp = 225
(0.220 codes per step) and Ki = 211 (0.00322 codes per step per cycle). The acquisition gear
multiplies Kp by 4 and Ki by 16 for 100 cycles after each loop closure, while the TDC is saturated,
and for eight unsaturated words after it.

### Band centring

Centring leaves the loop on the band whose code lies nearest the centre 128. With the loop
settled, the integrator's code c is compared with 128. When it is more than 8 codes off and the
neighbour band on that side lies inside 0 to 31 and inside the window, the loop is held at c on the
neighbour band for 4 + 128 cycles. With cn that count, the code that gives 128 there is

    c' = c - 8192 (cn - 128) / (c192 - c64)

and the band moves when c' is nearer the centre than c. Otherwise the loop closes again on the old
band at c and centring ends.

One count in 128 cycles is about a third of a band step, so c' only starts the move. After it the
loop closes on the new band with the gear and settles at c1, and the two settled codes give the band
step exactly, S = |c1 - c|. When c1 is farther from 128 than c, the loop goes back to the old band
at c. Otherwise, while the code is more than S/2 from 128, the logic steps one band further a cycle
and moves the code by S (at most three bands a move), closes the loop there and checks again. A
loop that is already within S/2 goes to TRIM. There are at most three moves and one return. With
the model's example DCO (bands 2.1% apart, 25 codes) a forced search error of -3.7% left the search
three bands off. The count moved one band, and the measured step moved the other two at once. In
the loop model with that DCO (runs/rtl/r3/model_final, lock case), all 40 starts of both modes,
including forced search errors of ±2% and ±3.7%, ended on the band nearest the centre, and the
latest lock came 14.68 us after reset release.

A loop that has not settled 511 cycles after it first closed may sit at an end of the fine range
of a band that cannot reach the target, so the sequencer then centres at once, using the
integrator's code. Its c is a clamp, not the lock code, so no step is measured and centring ends
after that one move. An ACQUIRE after a move that does not settle in 512 cycles ends in FAIL with
fail_step 1.

### Fine gain trim

The integrator code c is held. TRIM first repeats the filter's last code for one cycle while a
register takes c, and the ramp codes c ± 8 (clamped to the fine range) are formed from that
register. Each ramp
drives c + 8 for 8 cycles and c - 8 for 8 cycles, then c for one cycle, so the phase moves down by
64 G steps and back. With e8 the decoded words measured at
the ramp's first edge (start), its ninth (mid) and its seventeenth (end), each ramp gives
e8_start + e8_end - 2 e8_mid = 1024 G in eighths, and the offset of c from the lock code cancels.
Over eight ramps

    G (4.12) = (Σ (e8_start + e8_end - 2 e8_mid) + 1) / 2

A ramp lasts 17 cycles while the dither repeats every 8, so each ramp's words sit on a different
dither code and the eight ramps are offset by 1/8 step.

The trimmed G is taken when no ramp word was missing or saturated and it lies between half and twice
the counted G. In the testbench the two agree within 12%, and a DCO whose fine slope at the lock code
differs from its average over codes 64 to 192 by a factor of two is not one the loop design covers.
Otherwise the loop closes again on the held code with the gear (ACQUIRE, no new band search) and the
trim is repeated. The third trim that fails stops the sequencer in FAIL with fail_step 2, so a G of
zero (a fine DAC that does not move the DCO) or an implausible G never reaches Kp and Ki.

### Tracking

Every 1024 cycles in TRACK and HOLD, cal is high for one cycle at cycle 1016 + (read number mod 8)
of the count, so the dither code moves from read to read. The loop words of the edges just before
and just after the read are not used either, in case the analog takes the read one edge early or
late, and the filter repeats its code on those three cycles. Reads are taken or dropped as in the preset. After
64 reads the new TRIM_TDC is computed as in the preset. The first average after a trim becomes the reference T0 (the preset's
reads ran at fine 64), and each later one scales G and sets the gains again:

    G = G_trim · TRIM_TDC / T0

TRIM_GAIN then reads the scaled G. The cosim wrapper starts with T0 = TDC_PRESET, so its first
average already scales.

The arithmetic of these jobs is shared. One 10 by 16 multiplier takes TRIM_TDC (clamped to 1023)
and either c192 - c64 for the counted gain or G_trim for the scaling job, which lasts one cycle in
TRACK or HOLD, while the counted gain is read only in PRESET. The divider computes one quotient bit
a cycle for 32 cycles. The sequencer's numerator register shifts into the quotient in place, and
its denominator register is the divisor, since neither is written again until the division has
finished.

## Lock, loss of lock and slip

Lock is set in SETTLE after 64 consecutive clean words with the gear off, and stays set in TRACK
and HOLD. The lock pin is the lock flag gated by lol, so the two are never high together.

The watchdog samples a 2-bit Gray count of reference edges on every falling fb_clk edge and raises
lol after eight feedback cycles without a change (about 100 ns in the testbench). This clears the
lock pin at once, without a reference clock. lol from the watchdog falls only after the reference
domain has seen it through its synchroniser and acknowledged, so even a short stop reaches the
sequencer, which then holds lol until lock is declared again. When the reference returns, the loop
re-acquires from SETTLE with the gear, keeping band, code and trims, if it had locked before; it
locked again 1.2 us after a 3 us stop in the testbench. Before the first lock every result is
discarded and the sequencer starts again from the band search.

A saturation episode ends after eight unsaturated words in a row. Eight saturated words in an
episode set the sticky slip bit, and more than 64 in TRACK clear lock, raise lol and re-acquire from
SETTLE with the band kept. The episode rather than a plain run is counted because a frequency error
of several percent passes the edges through the TDC's range every few cycles, and those few
unsaturated words must not restart the count. Neither rule is armed before the first lock, so
search, trims and acquisition never trip it. In HOLD saturation sets only slip. After a hold
release both rules rearm at the first unsaturated word, and the gear runs for 100 cycles.

Hold is taken in TRACK only, two edges after the CTRL write. Set earlier, it takes effect when lock
is declared.

## TDC word, dither and calibration timing

| Edge | What happens |
|---|---|
| falling edge j - 1/2 | dither takes the code that will delay rising edge j |
| rising edge j | the dithered reference edge starts or stops the chain; cal seen high here means an I period read |
| falling edge j + 1/2 | the input register takes tdc_sign and the word of edge j, as sixteen counts of three taps with the taps inverted for sign 0; the outside flop flips tdc_toggle; dither_applied takes the code of edge j |
| rising edge j + 1 | a toggle that differs from the last one marks a new word; the word, decoded with dither_applied added back, is registered |
| rising edge j + 2 | filter, trims, lock and slip use the registered word; band and fine change just after this edge |

The decoded error in eighths of a step is

    e8 = s (8n + 4) + d

with n the count of ones (so a bubble moves it by one step at most), s = +1 when tdc_sign = 1, and
d the code that delayed the measured edge. The dither sequence is the bit-reversed count 0, 4, 2,
6, 1, 5, 3, 7.

The decode never negates. The three low bits of e8 are {~d2, d1, d0} with either sign, and the upper
seven bits are n + d2 for sign 1 and ~n + d2 for sign 0. With z = 48 - n zeros, ~n equals z + 79
modulo 128. The taps are therefore inverted for sign 0 and summed in groups of three before the
falling edge (one full adder each), and the half cycle after it holds a single sum of the sixteen
counts, 79 for sign 0 and d2. For example n = 5, sign 0, d = 1 gives z + 79 = 122, the upper bits
-6, and e8 = -48 + 5 = -43, which is -(8 · 5 + 4) + 1.

The decode has the half cycle from the input register to the rising edge, and the filter and the
sigma-delta have the whole cycle after it. An earlier cut that decoded, filtered and sent the code
out in the same half cycle (1.5 cycles of latency, which the loop design of the architecture
assumes) needed 15 ns at the kit's typical library and 23 ns at its slow one against 5 ns. The extra cycle costs 2.5 degrees of
phase at 0.7 MHz. With the plan's fc of 0.70 MHz, a sampled loop with 2.5 cycles of latency gives a
-3 dB bandwidth of 0.80, 1.02 and 1.25 MHz for gain errors of -25%, 0 and +25% (against 0.77, 0.97
and 1.17 MHz with 1.5 cycles) and at least 63.8 degrees of phase margin. These are from a
continuous-phase loop equation evaluated in Python, not from the model bench.

### Driving the logic from a sampled model

A harness that closes the loop one reference cycle at a time can work from this table. In the half
cycle before rising edge k (after falling edge k - 1/2) it reads dither, which delays edge k, and
cal, which makes edge k an I period read. It then computes the word of edge k, puts it on
tdc_therm and tdc_sign before falling edge k + 1/2, and flips tdc_toggle after that falling edge
and before rising edge k + 1 (flipping it together with the word is also fine, since the toggle is
only sampled on the rising edge). The logic filters the word at rising edge k + 2, and the band and
fine code it sets there run the DCO from just after that edge. fb_clk must toggle at the real
feedback rate throughout, also while the reference is stopped: the band search and the preset count
its rising edges over 64 and 128 reference cycles, and the watchdog needs its falling edges. With
the reference stopped, clk simply stops.

## Parameters

| Parameter | Format | Default | Meaning |
|---|---|---|---|
| PRESET | bit | 0 | 1 starts the logic in SETTLE at loop closure, with the gear on for 100 cycles |
| PRESET_MODE | 0 or 1 | 0 | mode when PRESET |
| PRESET_BAND | 5-bit | 16 | band when PRESET |
| PRESET_FINE | 14-bit, 8.6 | 8192 | fine code and integrator when PRESET |
| PRESET_GAIN | 16-bit, 4.12 | 0 | TRIM_GAIN and the trim's G when PRESET |
| PRESET_TDC | 16-bit, eighths | 0 | TRIM_TDC and the reference T0 when PRESET |
| PRESET_KP, PRESET_KI | 12-bit, 2.10 and 0.16 | 0 | gains when PRESET |

A value outside its field stops elaboration. The product is built with the defaults.

## Filter

Each rising edge with a new registered loop word computes

    fine_code[k] = Kp e[k] + I[k],    I[k] = I[k-1] + Ki e[k]

where the integrator holds the whole code with its LSB at 2^-19 code (the KI LSB times the 1/8 step
of the error), so a preset or a band move loads it directly. The proportional product has its LSB
at 2^-13 code. The sum is rounded to 1/64 code and clamped to 0 to 255 63/64, and the integrator is
clamped to the same range to avoid wind-up. Without a new loop word, in HOLD, LOST, TRIM and the
open-loop states the code and the integrator are held.

The cycle from the registered word to the fine pins is the tight one, so the filter is arranged to
keep carry chains out of series. Kp and Ki multiply the same error, so the code inside the range is
one sum, I + (Ki + 64 Kp) e + 1/2 LSB, with one carry chain. The integrator's I + Ki e and the
clamped cases' 64 Kp e + 1/2 LSB are formed beside it, and the code's clamp reads only the top bits.
The gains enter a cycle after the sequencer sets them, from registers that hold Ki + 64 Kp, Ki and
64 Kp in the gear of the word registered at the same edge. The gear for an unsaturated word is
known a cycle ahead, and the word's saturation comes from the decode half a cycle ahead, so the
gain registers take the acquisition gear when either asks for it, and no mux sits between them
and the multipliers. The one-cycle delay matters only on the edge that Kp and Ki change, after a
trim.

The sigma-delta adds a 6-bit residue to the code and sends the integer part, keeping the new
fraction as residue. A carry past code 255 is dropped, so the output stays at 255.

| TDC word (gear on, Kp 225, Ki 211, from 128.0, dither 0) | e (steps) | fine_code two edges later |
|---|---|---|
| n = 20, sign = 1 | +20.5 | 147.08 |
| n = 20, sign = 0 | -20.5 | 108.92 |

## Timing constraints for the flow

flow/nbc_logic.sdc holds them, and doc/flow.md describes the flow and its results.

| Path | Constraint |
|---|---|
| tdc_therm, tdc_sign through one full adder to the input register | set up to the falling clk edge |
| input register and dither_applied through the decode to the registered word | half a cycle |
| tdc_toggle to rising-edge registers | arrives just after the falling edge, half a cycle |
| registered word through filter and sigma-delta to fine | one cycle |
| fb_gray[9:0] to the reference-domain sample | at most one feedback period (6 ns) on the data path, which keeps the bus skew under a period, no hold check |
| watchdog crossings (ref_gray, lol, acknowledge) | the same bound into two-flop synchronisers |
| dither | falling-edge registers |

A rough check, not the flow: Yosys generic synthesis (`read_slang`, `synth -top nbc_logic`) mapped
to the kit's standard cells with `dfflibmap` and `abc -D 4000` against
sg13g2_stdcell_slow_1p08V_125C.lib, and OpenSTA with ideal clocks, 100 MHz on clk, 166 MHz on
fb_clk, tdc_therm, tdc_sign and the register inputs 2 ns after the rising edge and tdc_toggle
0.3 ns after the falling edge. Paths are split by the clock edge that launches them. The plain
mapping leaves every net unbuffered, so a second run gives ABC a driving cell (sg13g2_buf_1) and a
load, which lets it buffer and size (`abc -constr`). That is closer to what placement and repair
do, but neither run is the flow. The scripts and reports are in runs/rtl/sta/round2.

| Path at sg13g2_stdcell_slow_1p08V_125C | Unbuffered | Buffered and sized |
|---|---|---|
| filter, from the rising edge, one cycle | -4.66 ns | -1.14 ns |
| decode, from the falling edge, half a cycle | +0.78 ns | +0.78 ns |
| tdc_therm through the full adder to the falling edge | +2.36 ns | +1.70 ns |
| feedback clock domain | +4.07 ns | +4.07 ns |

With sg13g2_stdcell_typ_1p20V_25C every path meets, the filter by +0.52 ns unbuffered and by more
than +2 ns buffered. The first cut (with the calibration bounds added) gave -5.67 and -1.85 ns on
the rising-edge paths, the worst of them then the trim's open-loop code, and -0.36 ns on the
decode, at the slow library in the same two runs.

The slow library is at 1.08 V and 125 C, below the 1.14 V and above the 105 C of the supply and
temperature range. The unbuffered figure is mostly fanout: the registered saturation bit selects
the gains of three multipliers (about 60 loads) and the integrator clamp selects the sums. In the
buffered run the worst path runs from that bit through the multiplier-and-sum, the clamp and the
sigma-delta's 15-bit adder to the fine register. The filter path at the slow library is not closed.
Folding the sigma-delta's residue into the sums as one more addend takes its adder off the path
(+0.84 ns buffered in a gate-level version of this filter), but written as gates the datapath made
Icarus ten times slower, and written as operators synthesis shares the products and puts two carry
chains in series, so that form was not kept. Another register stage would add a cycle of latency.

These figures predate the flow. Since then the gains are registered with the word's saturation
applied, which takes the gain mux and its 60 loads off the filter path, and the routed figures
are in doc/flow.md.

## Co-simulation in ngspice

bench/logic.py builds the wrapper with Icarus and writes the d_cosim lines:

    import logic
    gain, tdc = logic.trim_words(0.2, 10.4)               # (819, 83)
    vvp = logic.build_cosim("runs/loop", MODE=1, BAND_PRESET=8, FINE_PRESET=8468,
                            GAIN_PRESET=gain, TDC_PRESET=tdc)
    lines = logic.cosim_lines(vvp, clk="ref_clk", rst_n="rst_n", fb_clk="fb_clk",
                              tdc_therm=[f"t{k}" for k in range(48)], tdc_sign="tdc_sign",
                              tdc_toggle="tdc_toggle", band=[f"band{k}" for k in range(5)],
                              fine=[f"fine{k}" for k in range(8)], div8="div8",
                              dither=[f"dith{k}" for k in range(3)], cal="cal", lock="lock",
                              lol="lol", fine_code=[f"code{k}" for k in range(14)], vdd="{vdd}")

The wrapper starts the logic in SETTLE at loop closure: the preset band and code, TRIM_GAIN and
TRIM_TDC as given, Kp and Ki derived from GAIN_PRESET as the logic's divider computes them
(`logic.gains`), and the acquisition gear on for the first 100 cycles after the reset is released.
Lock follows after 64 clean cycles with the gear off. fine_code is the 8.6 code given to the
sigma-delta, brought out of the logic for the bench.

| Instance | Model settings |
|---|---|
| adc_bridge, 53 inputs | in_low = in_high = vdd/2, rise_delay = fall_delay = 1 ps |
| d_cosim | simulation="ivlng", sim_args = the .vvp path, delay = 150 ps |
| dac_bridge, 34 outputs | out_low = 0, out_high = vdd, out_undef = vdd/2, t_rise = t_fall = edge (50 ps) |

The d_cosim delay of 150 ps (the argument delay, 0 to 1 ns) stands for a kit flop's clock-to-output
and its wire, so every output, dither included, moves 150 ps plus half its edge after the clock
edge that launched it (measured 170 to 200 ps after the clock's mid-point in the cosim test). The
Icarus shim of d_cosim holds each port in one 32-bit word, so the wrapper splits both vectors
(din_high[52:32], din_low[31:0], dout_high[33:32], dout_low[31:0]). The input list runs tdc_toggle,
tdc_sign, t47 to t0, fb_clk, rst_n, clk and the output list fine_code[13:0], lol, lock, cal,
dither[2:0], div8, fine[7:0], band[4:0], each from the top bit.

For the first loop bench's form, build_cosim still takes KP and KI (they override the derived
gains) and then builds with SELF_TOGGLE, which marks every word new from a flop on the falling
edge, and cosim_lines accepts a call without fb_clk, tdc_toggle, cal, lock, lol and fine_code
(fb_clk tied low, the missing outputs on NAME_cal and similar nodes with 1 Mohm loads). A new-form
build called without tdc_toggle is refused, because the logic would never see a word.

## Verification

The tests run with `python3 -m pytest tests/test_logic_*.py` from the project root in about a minute,
and write under runs/logic/.

| Test file | What it checks |
|---|---|
| test_logic_reference.py | cycle model of the tracking path (decode, dither bookkeeping, filter, gear, sigma-delta, lock) and the preset, counted gain, trim and gain formulas against hand sums |
| test_logic_build.py | Yosys synthesis of the product files with no latch and no warning, the latch check itself, the wrapper kept out, build parameters, instance lines and the older call |
| test_logic_tb.py | reset test, register semantics, the tracking path against the cycle model for 400 cycles bit by bit, background TDC reads, the whole sequence around an event-driven DCO, divider and TDC model, and the calibration failures |
| test_logic_cosim.py | ngspice deck with d_cosim and bridges: every output code equal to the cycle model, direction and gear, missing words, clock-to-output delay of the bridges |

The reset testbench (tests/tb/nbc_logic_reset_tb.sv) asserts rst_n before the first clock edge,
drives random but defined inputs with the two clocks at unrelated rates, reads every address each
cycle and prints `reset_unknowns = N` as its last line, N being the output and readback bits that
were ever unknown. The product gives 0. A copy with the reset of the watchdog's lol flop removed
gives 2 (the pin and the STATUS bit), and the test applies that patch to a copy. A copy with the
reset of the sigma-delta's output register removed, run once by hand, gave 8 (the fine pins).

The closed-loop testbench (tests/tb/nbc_logic_tb.sv) integrates the DCO phase continuously from a
band and code table (4.3 GHz at band 0, 3% a band, 0.0625% a code), divides by 28 or 32, and reads
the TDC at each dithered reference edge (30 ps a step, 48 taps, the I period when cal was high).
For the failure cases it can replace the I period reads by missing, zero or saturated words, scale
the fine gain while the sequencer is in TRIM, and add feedback jitter in one state only. It can also
run fb_clk faster or slower by a given fraction while the sequencer is in SEARCH, which forces a
band search error as the loop model does. A copy of
the logic that takes any read with a positive error, as the first cut did, took the zero reads with
sign 0 on dither 5 to 7, ended the preset with TRIM_TDC = 1 and was still acquiring 15 us after the
start write. The test applies that patch to a copy and checks that the zero-read case then does not
end in FAIL with fail_step 0.

| Case (runs/logic/tb, sampled model) | Result |
|---|---|
| lock from reset, mode 1 and mode 0 | lock 13.55 us after the start write; TRIM_GAIN within 4% of the model's G |
| every tracking word | decoded within 0.50 step of the phase it measured (1.0 with the dither of the wrong edge) |
| TDC step 40 instead of 30 ps | TRIM_GAIN and TRIM_TDC scale by 0.75 within 5% and 4% |
| reference stopped 3 us after lock | lol 98 ns after the stop, lock again 1.2 us after the return, band kept, lock never beside lol |
| reference stopped 3 us in the preset's counts, and in its division | search restarted, lock 12.6 us after the return in both |
| 64 background reads of an I period of 22.88 steps, TRIM_TDC 83 before | TRIM_TDC 92, TRIM_GAIN 819 to 907, Kp and Ki set again from it |
| 150 MHz and 45 MHz (beyond the DCO) | band_fail on band 0 and band 31 |
| 1% inside the reach, band 0 at fine 255 and band 31 at fine 0, both modes | lock on band 0 (code 238) and band 31 (code 15), band_fail clear |
| 1% beyond the reach, both ends and modes | band_fail on band 0 and band 31 after the end count |
| bands 2.1% apart, fine range 20%, search error ±3.7% (fb_clk scaled in SEARCH), both modes | lock on the band nearest code 128 (16 and 10), 13.55 us (+3.7%) and 14.62 us (-3.7%) after the start write |
| 80 MHz with the window 6 to 14 | band_fail, band found outside the window |
| window low above high | band_fail, no search |
| bands 14% apart, target out of the fine range of the band found | acquisition times out at code 0, centring moves one band, lock at 17.7 us |
| second start write with another mode | div8 unchanged |
| hold for 3 us on a 2000 ppm/us ramp | lock kept, band kept, slip set in hold only |
| ramp beyond the fine range | lock cleared and lol raised after more than 64 saturated words; FAIL with fail_step 3 after 1024 cycles of SETTLE, lol kept |
| I period reads missing, count 0 with sign 1, count 0 with sign 0, saturated | FAIL with fail_step 0 after 512 cycles of PRESET, 9.5 us after the start write, lock and cal low |
| reads missing until 12 us, start written again at 13 us | cal_fail cleared, lock 12.5 us after the second start write |
| fine gain in TRIM scaled by 0, 0.4, 2.5 and 10 (G zero, too low, too high, ramp saturated) | three trims, FAIL with fail_step 2, 17.7 us after the start write |
| fine gain in TRIM scaled by 0.6 and 1.6 | trimmed G taken, within 4% of the scaled model G, lock |
| 30 ps of feedback jitter an edge only in ACQUIRE, only in SETTLE | FAIL with fail_step 1 after 512 cycles, fail_step 3 after 1024 |

Yosys (`read_slang` of the product files, `synth -top nbc_logic`) gives 11,474 generic cells with
846 flops and no latch (runs/logic/build/cells.txt). Mapped to the kit's cells as in the timing
check it was about 0.126 mm2 of cell area before the end count and the centring moves (0.104 mm2
before the filter's gain registers and third multiplier); it has not been mapped again since.
