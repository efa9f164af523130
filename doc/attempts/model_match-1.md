# model_match at tt, attempt 1

Change: the loop bench runs the model (RTL in Icarus under cocotb, with the model's plant) from
the same closure as each of its two runs. The logic is built with the same preset band, code,
trims, gains and gear, the model's DCO is the fitted line at the preset code moved by the same
frequency error, its TDC has the bench's step and no offset, and the feedback edge is placed the
same number of steps late or early at the same edge after the release. The figure is the rms
difference of the per-cycle phase at the PFD over the rms of the bench's phase.

Figure: settling run 21.5 %, ten transistor cycles 29.0 %, so 29.0 % against at most 20 %.
Schematic transistors against the model, `signoff sim signoff/nostrobeclock.toml loop --corner tt`
on the TDC with its full reset traversal (build/signoff/nostrobeclock.sim.loop/spec/loop/tt/,
model runs in model_settle/ and model_ten/).

The model corrected one cycle earlier than both runs. Its plant had captured words while the
logic was in reset, where the bench's reference only starts at the release.
