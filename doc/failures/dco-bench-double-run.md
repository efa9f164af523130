# DCO bench ran every transient twice

The DCO bench had a `.tran` card and a `run` in its control block, so batch ngspice ran the
transient once for the control block and once more for the `.meas` cards, as the TDC decks did.
Every frequency point cost about 15 s instead of 8. The transient and the measurements now sit
inside the control block.
