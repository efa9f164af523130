# Two npn13G2 placed 0.3 um apart

In the first nbc_div4_cbuf each follower stood 0.3 um beside its pair transistor, outline to
outline, and the deck reported pSD.b twice (pSD space 0.31 um). The pSD outline of an
npn13G2 is 6.7 um wide for Nx=1, centred on the emitter.

Fix: the followers moved 0.1 um outwards, which leaves 0.4 um of pSD space, and the cell is
clean.
