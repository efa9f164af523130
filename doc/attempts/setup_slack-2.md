# Setup slack, attempt 2: registered gains and Booth multipliers

Change: in nbc_logic_pi the three gains are registered with the word's own saturation already
applied, from the decode's saturation bit half a cycle ahead (`saturated_next`), so the gain mux
and its fanout leave the filter path. The registered values are the same on every cycle as
before, and the latency is unchanged. In the flow, `SYNTH_ARGS = -booth` for Booth-coded
multipliers.

Figure: synthesis gave 17,022 cells and 200,192 um2 against 15,208 and 181,002 without Booth, so
the run was stopped after synthesis and Booth was dropped. No timing figure.

Run: flow/run.sh into build/flow-2 (overwritten by attempt 3).
