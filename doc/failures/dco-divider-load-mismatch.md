# DCO tuned against a dummy load that the divider does not present

The DCO was first tuned with each stage loaded by a dummy of two emitters and 100 fF of wire,
standing for the divider's input. The real input of nbc_div4 is one CML pair with a few fF, so in
the first whole-transistor run the ring came up at 3.93 GHz at band 8, fine 144, where the DCO
bench gave 3.20 GHz.

Fix: the dummy (nbc_dco_load) is now a copy of the divider's input pair with 15 fF of route, the
top puts the same 15 fF on the route from the ring to nbc_div4, and a fixed 85 fF cap_cmim on each
ring node takes over the capacitance that the dummy used to carry. The DCO bench then reads
3.24 GHz at band 8, fine 144, so the band plan is kept.
