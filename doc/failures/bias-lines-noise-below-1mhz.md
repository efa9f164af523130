# Bias lines' noise below 1 MHz, taken as white code noise

The jitter estimate at slow read 9.88 ps against 12 while the latch bias line's noise entered the
model as white code noise: its rms over the whole band (0.226 codes), one sample a reference
cycle, spread evenly up to 50 MHz. The input-tail line entered only inside the ring's held node
noise. Most of the lines' frequency noise lies between 100 kHz and 1 MHz (749, 313 and 145
Hz/sqrt(Hz) at 0.1, 0.3 and 1 MHz at slow), where a loop of about 1 MHz takes little of it out
and peaks, so the rms spread flat lost it.

Cause: an estimate that kept the line's power and not its spectrum.

Fix, estimate: the model bench measures each line's frequency gain on the ring (fine 128 ±8 for
the latch line, ±3 uA into the input-tail line), takes .noise of both lines with the ring held,
adds the lines coherently, and the model integrates that spectrum as phase noise through the
measured loop's error transfer in both modes. The estimate then reads 20.47 ps in mode 0 (signoff
sim of the model bench at slow, runs-s34/model-slow-base), and the jitter row is open.

Fix, circuit: not made. More filter capacitance, longer filter resistors, or both, and larger
latch-mirror devices with four times the capacitance (doc/attempts, jitter-5 to jitter-8) took the
bias lines from 18.82 down to 11.8 ps with the filters alone and to 10.7 ps with the devices, but
each lost the start-up after a supply ramp: the cores start late behind larger caps, and a longer
time constant lags the supply where the fixed timer releases the fast charge during a slow ramp.
Longer resistors also stopped the ring decks' operating point at slow, and the larger devices
moved the DC. What remains at eight times the capacitance is the channel and flicker noise of the
latch mirror's output devices MNS2 and MOL and of the DAC's reference and largest segment, about
10.5 ps together, which no gate filter reaches. Meeting the row needs the fast charge ended when
the lines have settled, with a charge current that scales with the caps and a bias-ready signal to
the sequencer, and degenerated output mirrors and a quieter DAC unit for that floor.
