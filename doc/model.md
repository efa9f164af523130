# Loop model (nbc_model)

The model is a sampled loop with one sample a reference cycle. The logic is the real RTL
(rtl/nbc_logic*.sv), compiled with a small top (model/nbc_model/hdl/nbc_model_top.sv) and driven by
cocotb. Everything analog is Python: the DCO from its measured table, the dividers, the PFD and TDC,
and seeded noise. A quarter period after each rising reference edge the model reads the logic's
outputs (band, fine, dither, cal, lock, lol and the status register), advances the DCO phase to that
edge, and writes back the TDC word, its toggle and the feedback clock's edges for the next period.
One Python event a cycle is what keeps a million-cycle temperature ramp affordable.

The model bench (bench/model.py) writes the parameter file from the block benches at each corner
and runs the model there. The SoC team can run the same package on its own parameter files.

## Loop equations

Time t is in seconds, the DCO phase Φ in DCO cycles. Over the reference cycle that starts at the
rising edge t_k, the DCO runs at

    f_k = s · f(band_k, fine_k, T) + δf_ring[k] + K_dco · δc_dac[k]

with band_k and fine_k the logic's outputs after that edge, s a scale of the whole table (used to
move the target across a band step), and the two noise terms below. Φ is therefore piecewise
linear, Φ(t) = Φ(t_k) + f_k (t - t_k), unless the parameter file carries the DAC's code-change
response (below).

The feedback divider makes a rising feedback edge where Φ(t - τ) = jN, with N = 28 or 32 from the
logic's div8 and τ the measured divider delay. The reference edge that reaches the PFD is

    t_ref[k] = t_k + δt_ref[k] + m[k] + (d_k / 8 - o) · Δ(T)

where δt_ref is reference noise, m the phase modulation of the bandwidth measurement, d_k the dither
code that the logic set on the falling edge before, o the TDC offset in steps and Δ(T) the TDC step.
The PFD works as a tri-state PFD: the earlier of the two edges starts the chain, the later one
captures it, and extra edges of the faster clock are ignored until the capture. A capture gives

    n = min(floor(|t_fb - t_ref| / Δ), 48),   tdc_sign = 1 when the reference came first

and the thermometer word has taps 0 to n-1 set. tdc_toggle flips once per capture through a flop on
the falling reference edge, exactly as in the analog top. The logic decodes e = s(n + ½) + d/8, so
with the dither the detector is linear between steps.

In calibration mode (cal high during the cycle before the edge) the word is one I period, two DCO
periods, read with the same dither:

    n = min(floor((T_2 - (d / 8 - o) Δ) / Δ), 48),   tdc_sign = 1

with T_2 the time that Φ takes for its last two cycles before the edge (2 / f without the kick).

The TDC step follows the die temperature, quadratic through the measured steps at -40, 27 and
105 C, so the logic's background reads of the I period see it change.

The feedback clock (fb_clk) toggles where Φ(t - τ) crosses a multiple of N/2, with the same divider
delay. It feeds the logic's band-search counter and watchdog. Each tick schedules the toggles of the
next period in the top, with the code of the present cycle, so a toggle in the quarter period after
the next code change lands off by that change (one code moves it by about 2 ps, a kick at the carry
of 128 by up to about 120 ps). The counter and the watchdog never see this. A forced search error runs fb_clk (1 + error) times the DCO while the
sequencer is in SEARCH, and leaves the TDC alone.

### DCO table

A band with temperature detail is quadratic in code through fine 0, 128 and 255, and each of those
three points is quadratic in temperature through -40, 27 and 105 C. Every other band spans its own
measured edges at the corner's temperature with the code shape of the nearest detailed band, and
moves with that band's relative drift at the same code:

    f(b, c, T) = [f0_b + (f255_b - f0_b) · shape(c)] · f_d(c, T) / f_d(c, T_corner)

The fine gain K_dco is the slope of the table at the code in use.

### Code-change response

A change of the fine code can move the ring beyond the step between the two codes' frequencies,
mostly through the charge that the DAC's switch gates couple into its sink. The kick is taken to
grow with the number of DAC units that the change switches on. The eight bits switch binary
segments, so a change from c1 to c2 switches on

    U(c1, c2) = Σ_{b=0..7} 2^b [bit b is 0 in c1 and 1 in c2]

units. A unit switched off adds nothing.

| Change | U | Change | U |
|---|---|---|---|
| 127 to 128 | 128 | 128 to 127 | 127 |
| 63 to 64 | 64 | 64 to 63 | 63 |
| 191 to 192 | 64 | 192 to 191 | 63 |
| 131 to 132 | 4 | 132 to 131 | 3 |
| 120 to 128 | 128 | 128 to 120 | 120 |

A toggle across a major carry therefore kicks about equally hard in both directions, and one between
two minor codes by a few units.

With dco.code_kick in the parameter file, every change of the fine code at the edge t_k adds
U(fine_{k-1}, fine_k) times the kick's modes a_i (Hz per unit) to a set of decaying amplitudes A_i,
and the frequency and phase over the cycle are

    A_i(t_k) = A_i(t_{k-1}) exp(-(t_k - t_{k-1}) / τ_i) + U(fine_{k-1}, fine_k) · a_i
    f(t) = f_k + Σ_i A_i(t_k) exp(-(t - t_k) / τ_i)
    Φ(t) = Φ(t_k) + f_k (t - t_k) + Σ_i A_i(t_k) τ_i (1 - exp(-(t - t_k) / τ_i))

Each unit switched on runs the ring Σ_i a_i τ_i DCO cycles ahead once the modes have gone. As an
example, 0.0001 cycles a unit makes a toggle between 127 and 128 advance the ring by 0.013 cycles
(about 4 ps at 3.2 GHz). A band change that also changes the fine code kicks by its units like any
other, since the kick comes from the DAC's segment nodes and not from the band switches. A band
change with the fine code held adds nothing, and the band switches' own transient is not modelled.

Every use of Φ takes the modes. The feedback edges come from the straight line and up to three
Newton steps on Φ, which is exact to well under a femtosecond for these amplitudes. The calibration read
takes the last two DCO cycles before the edge on Φ, and the traced phase error reads Φ at t_k - τ.
The top spaces a period's fb_clk toggles evenly, so the model places them at the mean frequency
of Φ from the edge to the end of the period. Their count is then exact and none is lost, while a
single toggle can move by up to about 120 ps after a kick at the carry.

The modes cost CPU time. With the packaged tt parameters the whole command took 167 CPU-seconds
without the section and 258 with modes of 0.00011 DCO cycles a unit, mostly in the ramps
(107 and 170 s). With every amplitude zero it printed the same figures as without the section, to
the last digit (runs-kick-model/model/tt, tt_smallkick and tt_zerokick).

The DCO step bench (bench/dco_step.py) measures the kick at the corner, in the 3.2 GHz band and at
the corner's temperature, and the model bench writes one mode into the parameter file with the
band, the temperature and the measured toggles. The mode takes the faster time constant of a
two-mode fit to the 127/128 toggle, and its amplitude is sized so that the mode gives that toggle's
measured excess. A free fit of a kick of a few percent follows the ring's own settling and can
give the wrong sign. The model uses the same modes,
in Hz, at every temperature, band and mode of its runs, including the lock starts at -40 and 105 C
and the ramps. figures.json lists each measured toggle beside the excess that the modes give it
(notes.code_kick).

The section is optional, so that older parameter files still load. Without it the DCO moves to the
new code's frequency at once, and lock, the ramps and the response are those of a DAC that does not
kick, which is optimistic wherever the DAC does. The model bench always gives the section. The
packaged parameter files carry none.

### Fine-code step response

The loop bench compares the model with ten cycles of the transistor deck around the lock code, and
for that it measures the DCO's whole response to a step of one code up and back at its corner
(bench/model_fine_step.py, described in the datasheet's closed-loop section). After a step of one
code at tt the ring overshoots, and after a step down it first runs fast for a few nanoseconds
before it settles below the old code's frequency. Both directions leave a tail of a tenth to a
third of a code that takes tens of nanoseconds to go.

With dco.step_response in the parameter file, each change of the fine code by Δc inside a band adds
|Δc| times the modes of its direction (rise or fall) to the same amplitudes A_i. A band change adds
none of these modes. The response is measured for a step of one code, and larger steps take it in
proportion, which no run has checked.

The two sections add. The step response of one code contains the kick of the units that its own
step switches on, so a parameter file that carries both must give as dco.step_response the step less
that kick, or the kick is counted twice. The loop bench's parameter files carry the step response
alone and the model bench's the kick alone.

### Noise

Each source has its own generator spawned from one seed (`--seed`, 1 by default), so a run repeats
exactly.

| Source | Time-domain model, per reference cycle | Parameter |
|---|---|---|
| Ring | frequency noise with S_f(f) = 2 L(f) f², synthesised by FFT in blocks of 65,536 cycles | noise.dco_dbc_hz (free-running ring, from ISF and .noise) |
| Bias lines | white frequency noise with the rms of the bias spectrum over 100 kHz to 50 MHz, spread over the Nyquist band and added to the ring's | noise.bias (older files: white code noise of rms noise.dac_current_noise_codes_rms, times K_dco) |
| Reference | white edge jitter of variance 2·10^(L/10)·(fref/2) / (2π fref)² | noise.reference_floor_dbc_hz |
| TDC quantisation | the quantiser itself, with the logic's dither | tdc |
| Sigma-delta | the logic's own sigma-delta on the 8-bit bus | none |

Without a noise section only the quantisation of the TDC and of the sigma-delta remains. The ring's
blocks leave out offsets below about 1.5 kHz, which lie far inside the loop.

## Parameters

The parameter file is JSON. A missing field, a value of the wrong kind or a table that does not
rise with the code stops the run before any simulation, with the name of the field.

| Field | Unit | Use |
|---|---|---|
| corner, temp_c | | corner name and its temperature |
| runs | | folder of the block benches that measured the figures, copied into the results |
| ref_hz | Hz | reference frequency |
| dco.edges_hz | Hz | f at fine 0 and 255 of each of the 32 bands, at temp_c |
| dco.detail | Hz | f at fine 0, 128 and 255 at -40, 27 and 105 C for the bands of the two targets |
| tdc.step_s, tdc.step_by_temp_s | s | TDC step at temp_c, and at each measured temperature |
| tdc.taps, tdc.span_s | , s | 48 taps, span (checked against taps times step within 10%) |
| tdc.offset_steps | steps | decoded error at zero phase |
| tdc.dither_eighths | | 8, as the logic decodes the dither |
| divider.delay_s | s | delay from the DCO to the feedback edge |
| noise | | optional; section above |
| dco.code_kick | Hz, s | optional: band and temp_c of the measurement, modes (hz per DAC unit switched on, tau_s), and toggles (codes, excess_cycles a toggle, pct) |
| dco.step_response | Hz, s | optional: band and the two codes of the measurement, and for rise and fall the modes' amplitudes (hz, for one code) and time constants (tau_s) |

tests/cases/model_example.json is an example written by `python3 -m nbc_model.example PATH`. Its
values have the shape of the typical corner but are not a measurement.

## Running

    pip install .                                   # from the repository root
    nbc-model tt --workdir runs/model/tt            # or: cd model && python3 -m nbc_model ...

The first argument is a corner (tt, slow or fast) for the parameter file the package carries, or
a parameter file's path. The package carries the logic (rtl/*.sv) and
the files model/nbc_model/params/CORNER.json, which `make model-params` writes from the model
bench's block measurements at each corner (bench/model_params.py adds the generator's name), with
the fine DAC's code-change kick measured at that corner. In a
checkout the model reads rtl/ of the repository. Options: `--cases` (all, or a comma list of lock,
response, ramp, reference_loss, range), `--rtl DIR`, `--seed N` and
`--simulator verilator|icarus`.

Verilator is the default because Icarus runs this logic at about 6,000 cycles a second, so the four
ramps alone would take eleven minutes. The two simulators gave identical rows for the lock,
reference-loss and range cases (runs/model/final_check and runs/model/icarus_check), and
`--simulator icarus` runs every case unchanged. With Verilator the whole run makes 19,000 to
30,000 cycles a second on a shared machine.

The command prints one line per figure, `name = number`, writes figures.json (figures, fitted loops,
jitter by source, CPU per case) and results.json (every case's raw rows) into the work folder, and
with a noise section phase_noise_CORNER.png. A figure that can't be made (bandwidth and margin when
no lock came for the probe, for example) is left out and named on stderr while the others are
printed, and stderr gives the worst lock from reset at each temperature and mode with the starts
that did not lock. It exits with 2 for a bad parameter file and with 1 when a case, a figure or the
simulation fails. Run limits are counts of cycles, never seconds.

The datasheet's plot of the lock transient (doc/plots/lock_from_reset_tt.png) is made by
`make model-lock`, which runs the example model/examples/lock_from_reset.py on the packaged tt
parameters. The same run is `--lock-plot PATH [--mode 0|1]` of the command (mode 1 by default). It runs one lock from reset at the parameter
file's temperature with the table as measured, traces every cycle from the start write, and draws the
band, the fine code on the bus and the phase error at the PFD in TDC steps (clipped to the 48 taps),
with the first rise of lock and any time with lol high marked. It prints `lock_from_start_us` and
exits with 1 when the run fails or no lock comes within 4,000 cycles. The plot at tt (build/model/lock_tt)
shows lock 13.57 us after the start write. The lock case behind lock_time_us moves the table across
a band step, forces search errors and starts at -40 and 105 C as well, so its worst start (14.68 us
at tt in the model bench run that wrote the packaged parameters, build/model-params/tt) lies above
this one.

## The model bench

bench/model.py measures the blocks on transistors at one corner, through the header and netlist
that signoff gives it, writes params.json and runs the model on it. It runs two ngspice decks at a
time, each on one thread, and prints the CPU and accepted time steps of every part.

| Part | Decks | Feeds |
|---|---|---|
| calibration | band 16, fine 128, three times a point's length | the scale of the rough tuning curve, which sets each point's step and length |
| operating point | everything the ring drives, two time points | stops a corner without one before the long runs |
| band edges | fine 0 and 255 of all 32 bands, in four decks | dco.edges_hz, band_low_ghz, band_high_ghz, band_overlap_pct |
| fine detail | fine 0, 128 and 255 of the two target bands at -40, 27 and 105 C | dco.detail, fine_spare_pct |
| TDC step | nbc_tdc alone, one start edge, at the three temperatures | tdc.step_s, tdc_span_periods |
| TDC offset | four cycles of the TDC bench's deck around zero | tdc.offset_steps |
| device voltages | band 0 and 31 at fine 0 and 255, and the PFD and TDC in the two runs above | voltage_margin_mv |
| divider delay | the 3.2 GHz band at fine 128, 24 ring cycles | divider.delay_s |
| noise (slow only) | ISF reference and kicked runs, .noise at 12 bias points | noise.dco_dbc_hz |
| bias lines (slow only) | four ring runs that move the latch and tail lines, .noise of both lines with the ring held | noise.bias |
| code kick | fine 127 and 128 held, and toggled every 10 ns, at the band of 3.2 GHz | dco.code_kick, kick_128_pct |

Every DCO point is its own transient from a 20 fC kick at 50 steps a cycle, read from its last whole
cycle about 3.6 cycles in. We tried to make these cheaper and kept them. At slow the settled period
reads 0.11 % longer at 50 steps a cycle than at 100, 0.36 % at 30 and 0.87 % at 20, and after a step
of the fine code from 0 to 255 inside a running transient the period still moved by 2 % from the
seventh cycle to the eighth, so a fresh start costs less than a step (runs/model/exp/spc and
runs/model/exp/fine). A quarter to a third of a point's Newton iterations go to its operating point,
because the bias cell's first iteration meets a singular matrix and ngspice falls back to gmin
stepping. `.nodeset`, `rshunt`, `gminfactor` and `noopiter` did not shorten it (runs/model/exp/opt).
Where a deck of DCO points finds no operating point at all, it runs again with a shunt from every
node to ground, 1 Gohm, then 10 Gohm, then 1 Tohm, until one converges, and its log names the shunt;
the longer deck that reruns its short points starts from that shunt. A held point of the ring
noise that finds none is moved a quarter spacing and takes the same shunts in turn. At 1 Gohm a node leaks 2 nA at 2 V. Which shunt converges differs from deck to deck.
The first held point runs alone, and where it finds none every point moves at once. With the bias
replica drawn in rppd at slow, 11 of 12 held points found none, and each cost ngspice about 45
CPU-seconds of stepping before it gave up. Moving them all after the first saved about 4.5
CPU-minutes there (runs-s32/fw-noise0, points 1, 5 and 10 then took 10 Gohm).

The ISF comes from 20 kicks of 0.5 fC, two cycles apart, against a run without kicks. Each shift is
read at the second rising crossing after its kick. The first crossing after a kick late in the
cycle comes before the ring has recovered its swing and read up to a third short, while the second
came within 2 % of the third. Reading the ISF at 70 or 50 steps a cycle moved the 100 kHz phase
noise by 0.8 and 2.6 dB (runs/model/exp/isf_spc70 and isf_spc50), and 6 bias points instead of 12
moved every offset by up to 0.25 dB, so both stay. Against the three-cycle spacing the phase noise
moved by 0.1 dB at 100 kHz and by 0.01 dB from 1 MHz on (runs/model/exp/noise_after).

The bias reaches the ring through the latch line (ib_latch, which the bias and the DAC's sink both
drive) and the input-tail line (ib_tail). Ring transients move each line both ways, the latch line
by the fine code ±8 and the tail line by 3 uA injected and drawn, and give its frequency gain k in
Hz/V. .noise with the ring held at the first bias point then reads each line's voltage noise from
10 kHz to 100 MHz, and a source that sums k·v of both lines gives their frequency noise together,
so a device that reaches both lines adds with its sign. That run also lists every device's share.
The result, S_f(f) in Hz/sqrt(Hz), goes into noise.bias with each line alone and the DAC's own
devices as paths.

CPU of the bench on the schematic, measured with the code before and after these cuts side by
side, one ngspice run each, on a shared machine at a load of about 4 to 6 (runs/model/CORNER_head_orig
and CORNER_head_new, netlists of the last commit built in runs/model/headsrc). Steps are the accepted
time points, which do not depend on the load.

| Part, CPU (accepted steps) | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| calibration | 3 s (821) | 4 s (821) | 2 s (821) | 3 s (821) | 3 s (821) | 3 s (821) |
| operating point | 2 s (59) | 1 s (59) | 2 s (59) | 2 s (59) | 1 s (59) | 1 s (59) |
| band edges | 64 s (18,280) | 60 s (18,280) | 55 s (18,358) | 55 s (18,358) | 59 s (18,258) | 60 s (18,258) |
| fine detail | 13 s (3,992) | 13 s (3,992) | 13 s (4,004) | 13 s (4,004) | 18 s (3,996) | 20 s (3,996) |
| TDC step | 28 s (641) | 25 s (641) | 21 s (575) | 21 s (575) | 28 s (653) | 24 s (653) |
| TDC offset | 44 s (1,242) | 46 s (1,242) | 35 s (1,201) | 32 s (1,201) | 37 s (1,269) | 35 s (1,269) |
| device voltages | 16 s (1,734) | 16 s (1,734) | 18 s (1,739) | 18 s (1,739) | 25 s (1,728) | 22 s (1,728) |
| divider delay | 12 s (1,530) | 9 s (1,230) | 12 s (1,533) | 10 s (1,233) | 14 s (1,530) | 13 s (1,230) |
| noise | | | 55 s (15,933) | 46 s (11,523) | | |
| blocks, CPU-minutes | 3.04 | 2.91 | 3.57 | 3.33 | 3.11 | 2.98 |
| model, CPU-minutes | 2.24 | 2.11 | 2.31 | 2.27 | 2.02 | 2.05 |
| whole bench, CPU-minutes | 5.28 | 5.02 | 5.88 | 5.61 | 5.13 | 5.03 |

Every block figure came out the same before and after. The model's loop figures moved by up to
0.02 MHz, 0.6 degrees, 0.06 us and 0.03 ps, which is less than the model's own scatter: at slow, a
divider delay 0.1 ps longer moved jitter_ps by 0.44 ps and pm_deg by 3.3 degrees
(runs/model/attrib, from the parameters of runs/model/slow_orig). The divider delay moved by 1.5 ps at slow and 0.2 ps at tt. At fast it fell
from 346.1 to 318.6 ps, because the 30-cycle run also caught the falling feedback edge at its very
end and averaged that edge's longer lag in. The bench now reads the rising edge alone.

The TDC decks hold most of the remaining cost that is not DCO points: 34 ms a step for the offset
run against about 3.5 ms for a ring deck, because every device of the chain is evaluated at every
step. Of the model's 2.3 CPU-minutes at slow, the four ramps take 100 s and the response 27 s
(runs/model/slow_before).

## Figures

| Figure | How it is made | Limit (specification) |
|---|---|---|
| lock_time_us | Reset release to the lock pin (the start write is sampled on the third rising edge after it), in both modes, at -40 C, 105 C and the corner's temperature, each with its own table and TDC step. At each temperature and mode: the target at 16 points across a band step (the table scaled so that the target falls at 128 + (i/16 - ½) band steps), forced band-search errors of ±2% and ±3.7% (fb_clk runs that much fast or slow while the sequencer is in SEARCH), and the table as measured. Worst case; a case that does not lock within 4,000 cycles counts as 40 us. figures.json gives the worst by temperature and mode (notes.lock_worst_us) and every start without lock with its cal_fail and fail_step. | at most 20 us, stretch 10 |
| bw_mhz, pm_deg | Lock and trim at each of -40, 27 and 105 C in mode 1, then run at each of the three (the temperature moved over 20,000 cycles and held 70,000 more so the background TDC reads catch up). The reference phase is modulated by ten tones from 0.1 to 5 MHz of 0.1 TDC step each, and the response is fitted as described below. Bandwidth farthest from 1 MHz, and the least margin, of the nine pairs. | 0.7 to 1.3 MHz, at least 50° |
| ramp_band_changes, ramp_lock_drops | Four ramps of 1,000,000 cycles (10 ms) between -40 and 105 C: both modes, both directions. Each locks first at its start temperature with the target at the band centre. The table is then moved over 20,000 cycles until the target sits half a band step off centre in the band found, on the side toward which the ramp drives the fine code, and the ramp follows after 2,000 more cycles. Band changes; lock drops are falls of the lock pin while the reference runs plus slips outside hold (slip bit seen while the state is not HOLD), counted from the placing on. | 0 and 0 |
| lol_delay_us | Mode 1 in lock, reference stopped at 0.125, 0.375, 0.625 and 0.875 of a period after a rising edge for 3 us, then restarted. Stop to lol asserted, worst of the four (3 us when lol never rises). relock_us (restart to lock with lol low, worst) and lock_beside_lol (cycles with both high) are printed beside it. | at most 1 us |
| range_fail_flagged | Per mode: a 100 MHz lock gives the band, and the window is set to that band ±2 for starts at 80 and 120 MHz; starts at references 1% beyond the DCO's reach (highest fine 255, lowest fine 0 over all bands at the corner) and 1% inside it. 1 when band_fail is set in each of the eight outer cases and clear in the four inside ones. | 1 |
| jitter_ps | Only with a noise section. Estimate below, from the loop fitted where trim and run are at the corner's temperature. | at most 12 ps at slow, stretch 8 |

All figures come from the model with the RTL. None of them is a transistor result.

### Bandwidth and margin from the measured response

The output is the feedback edge's time against the unmodulated reference grid, and the input is
the modulation. Each tone sits on an exact bin of a 65,536-cycle record (after 2,048 cycles of
settling), so the complex response at the tones is the ratio of the two FFTs at those bins. We fit
the sampled PI loop

    A(z) = z^-D (kp / (1 - z^-1) + ki / (1 - z^-1)²),   H = A / (1 + A)

to the ten complex points of every pair by least squares (scipy least_squares), with kp = G·Kp
and ki = G·Ki free for each pair. The latency D is the logic's own and does not change with
temperature, so it is measured once per run: at the corner's temperature, with the noise sources
off and tones of a whole TDC step, the same fit with D free gives D (3.0 cycles with the present
logic, a residual of 0.002). At 0.1 step the quantiser blurs the latency: a fit with D free gave
1.5 to 2.7 cycles in three runs of the same parameters, and the worst pair's bandwidth 1.21 to
1.49 MHz with it. With D held at the probe's value, three 0.1-step records of the same lock gave
bandwidths within 1% and margins within 0.7°.

The bandwidth is the -3 dB frequency of the fitted H above its peak, and the phase margin is 180°
plus the phase of the fitted A where |A| = 1. Each pair's rms residual and the probe's fit are kept
in figures.json. A probe whose residual exceeds 0.02 stops the figures, because then the loop is
not the one the fit assumes.

Note that the quantised loop at 0.1 step is a little slower and better damped than its linear
self: on the same lock, a whole-step record gave 1.06 MHz and 66°, the 0.1-step records 1.03 MHz
and 68° (runs/model/smoke_real/latency.json).

### Jitter estimate

The jitter is an estimate, as the specification asks: each source's PSD is shaped by the fitted loop
and the sum is integrated from 100 kHz to 50 MHz. Time jitter is the same at the DCO and at I. The
estimate is made in both modes, each at its own DCO frequency and fine gain at the lock code, and the
larger is jitter_ps. The loop is the latency probe's fit, the loop that the logic sets at the
corner's temperature measured quiet with whole-step tones; the fits of the 0.1-step response runs
carry the loop's own noise. The ring and the bias lines are measured at the 3.2 GHz band and keep
their frequency noise in Hz in mode 0.

| Source | One-sided PSD of time jitter | Loop shaping |
|---|---|---|
| Ring (ISF and .noise) | 2·10^(L(f)/10) / (2π f_dco)² | 1 / (1 + A) |
| TDC quantisation with dither | Δ² / 6 over fref/2 | A / (1 + A) |
| Sigma-delta on the fine code | (K_dco T / f_dco)² / 12 over fref/2 | 1 / (1 + A) |
| Bias lines | S_f(f)² / (2π f f_dco)², S_f interpolated log-log between the measured points | 1 / (1 + A) |
| Reference floor | 2·10^(L_ref/10) / (2π fref)² | A / (1 + A) |

The dividers, converters and drivers add no noise in this estimate, because no bench measures theirs
yet. The estimate leaves out the code-change response. The response runs carry it, so the time-domain
jitter of the run at the corner's temperature (notes.jitter_simulated_ps in figures.json) includes it. `nbc_model.jitter.plot_phase_noise` draws L(f) at the I clock by source.

## Results at the example parameters

These come from the model with the RTL, run as `python3 -m nbc_model ../tests/cases/model_example.json
--workdir DIR` with Verilator and seed 1 (run folder runs-kick-model/model/example). The example file
is not a measurement and carries no code-change response, so they show what the model reports, not
what the chip does. The model bench makes the real figures at each corner.

| Figure | Value | Limit |
|---|---|---|
| jitter_ps (estimate) | 3.75 | at most 12 (stretch 8) |
| bw_mhz | 1.460 (trimmed at -40 C, run at 105 C) | 0.7 to 1.3 |
| pm_deg | 63.0 (trimmed at 105 C, run at -40 C) | at least 50 |
| lock_time_us | 14.76 (mode 1 at 27 C) | at most 20 (stretch 10) |
| ramp_band_changes | 0 | 0 |
| ramp_lock_drops | 0 | 0 |
| lol_delay_us | 0.111 (relock 1.21 us, lock never beside lol) | at most 1 |
| range_fail_flagged | 1 | 1 |

Every one of the 126 lock starts locked. The worst start at -40 and 105 C took 14.64 us in both
modes.

The bandwidth over the nine pairs ran from 0.78 to 1.46 MHz, and at each trim temperature it was
1.04 to 1.05 MHz where it was run. The loop re-reads the TDC step as the die warms but keeps the fine
gain G of its trim, so the bandwidth follows the DCO's fine gain: the example's gain at the lock code
rises by 42% from -40 to 105 C (band 8 at tt in the datasheet changes about as much), against the ±12%
that the architecture budgets for it, and the fitted loop gain rose by 38 to 42%.

The simulated jitter of the same loop over the same band, with the tones left out, was 3.16 ps
against the estimate's 3.75 ps. By source the estimate is TDC 2.36, sigma-delta 2.17, ring 1.43,
DAC 1.32 and reference 0.09 ps.

| Case | Cycles | CPU |
|---|---|---|
| lock (126 starts) | 170,248 | 4.7 s |
| response (probe and nine pairs) | 1,221,412 | 34.7 s |
| ramp (four) | 4,093,451 | 109.0 s |
| reference_loss | 3,826 | 0.1 s |
| range (14 starts) | 11,847 | 0.4 s |
| whole command, with the Verilator build | | 175 s |

## The harness for the logic bench

`nbc_model.harness.Harness` is the same loop as a cocotb object, for benches that check the logic
itself. Its docstring lists the API: reset, register write and read, start, hold, run for a number of
cycles with a temperature profile and an optional stop condition, stop and restart of the reference
at a phase, the reference frequency, a forced search error, and per-cycle traces of phase error,
band, fine code, lock, lol, slip, state and temperature. By default the register address rests at
STATUS, so every cycle's state and slip are seen; a bench that checks the sticky slip bit itself sets
`monitor_status=False`. `nbc_model.simulation.model_sources()` lists the sources of the simulation
top (nbc_model_top), to be built with a 1ns/1fs timescale.

## Verification

The eight test files below run with pytest in a few seconds and need no simulator. The harness and
the cases themselves are exercised by the logic bench and by the runs named above, not by pytest.

| Test file | What it checks |
|---|---|
| test_model_params.py | the example file is its generator's output, and a missing file, garbled JSON or a wrong field fails with its name, also on the command line |
| test_model_dco_tdc.py | interpolation exact on a table that is quadratic in code and temperature, bands without detail, scale by 2; quantiser count, sign, saturation, dither, offset and step; the plant's PFD gives the sign of the edge order and the quantiser's word, the calibration read of two DCO periods, and the feedback clock at f/N |
| test_model_response.py | bandwidth and margin of a sampled second-order loop against the textbook formulas, the fit on a known loop with noise, the shared and the probed latency, a probe that is no loop, the response of a filtered record, tone amplitudes, the loop's own jitter beside the tones, worst pickers in both orders |
| test_model_figures.py | every printed figure from a set of case results with known answers, with and without a noise section, the worst lock by temperature and mode with an unlocked start at the limit, and the figures left when one group can't be made |
| test_model_jitter.py | the integral on flat and 1/f² spectra, TDC jitter scaling with the step, ring noise suppressed inside the loop, the plot, FFT noise synthesis power, and the figure rules |
| test_model_plots.py | the lock transient plot of a synthetic trace, its first lock, and refusal of an empty, short or incomplete trace |
| test_model_code_kick.py | units switched on in both directions at 63/64, 127/128, 191/192, minor codes and the gain trim's 120/128; the phase after a toggle at the carry against the integral of known modes and its settled 127 units; minor toggles, a held code, a band change with and without a fine change, the kick added to a step response, fb_clk on the kicked phase, the calibration read of a kicked period against a bisection, the toggles beside the modes, a garbled kick failing with its field's name, and the lock temperatures |
| test_model_step_response.py | the phase after a step up and back against the integral of known modes, the two directions' own modes, a two-code step at twice the modes, no modes on a band change, the Newton edge, and a garbled step response failing with its field's name |
