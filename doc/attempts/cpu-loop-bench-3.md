# Loop bench CPU, attempt 3: where the settling run's steps go, longer idle steps, itl4

The settling run of the last CI run at tt took 24,965 accepted and 9,181 rejected steps over
87 reference cycles (settle.txt of that run, every accepted time point). Counted by time after
the rising reference edge, a cycle takes about 207 steps in its first 3 ns, where the start edge
and then its fall run down the 48-stage chain, the PFD resets and the capture flops switch,
about 41 steps around the falling edge (receiver, toggle retiming, the logic's input register
and the dither change), 16 at the next feedback edge, and about 30 in the 5.5 ns left, where the
step is already at its 200 ps maximum. The saved nodes that switch are `ref_clk`, `fb`,
`tdc_toggle`, the dither bits and the low code bits; the thermometer outputs change only when
the word does. None of the rejected steps is a Newton failure at the iteration limit (see
`itl4` below).

Changes tried on the cut deck of attempt 1 (runs/loopcpu/s-max1n, s-max600p, s-max400p and
s-itl20):

| Change | Result |
|---|---|
| Maximum step 1 ns instead of 200 ps (`SETTLE_MAX_STEP`) | stopped at 34.5 ns on "Timestep too small", at the source edge of the second reference cycle |
| Maximum step 600 ps | stopped at 64 ns on "Timestep too small" |
| Maximum step 400 ps | ran, with 4,936 accepted and 1,926 rejected steps against 5,113 and 1,915, but 31,421 Newton iterations against 30,009, so no saving; words, signs and codes the same, PFD phase within 0.05 step |
| `.options itl4=20` | every step, rejection and iteration the same as the reference (30,009 iterations), so no step is lost to the Newton limit |

Not adopted. A longer idle step could at best save the 30 idle steps of 290 a cycle, and it
costs convergence at the next edge instead. The settling run's steps are set by the step control
on the chain's edges, which attempt 1 shows cannot be loosened, so its cost a cycle is the TDC's.
