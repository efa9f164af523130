# Batch decks with .meas and a .control block ran twice

ngspice in batch mode ran the transient once from the `run` in the control block and again for the
`.meas` cards after it, which doubled the time of every TDC bench run. The TDC decks keep the
`tran` and every `meas` inside the control block and have no `.tran` or `.meas` card.
