# Latch outputs coupled through parallel Metal3

In the first drawing of `nbc_div4_latch` the wires that cross the cell ran in pairs on Metal3,
0.6 um apart (0.3 um gap): the hold pair bases on to the q and qn ports, d and dn, and ck and ckn.
The extracted layout gave 1.60 fF from q to qn, and 0.55 fF from d to dn and from ck to ckn. On a
differential swing that coupling counts about twice, so q and qn carried some 6.2 fF each, against
the schematic's estimate of 4 fF that also holds the wires between cells.

Fix: the two wires of a pair now run 2.1 um apart, at the top and the bottom of the channel
under their row, and the q wire starts at the lower position so that both outputs carry about
the same length. q to qn fell to 0.38 fF, d to dn and ck to ckn to 0.23 fF, and q and qn carry
3.88 and 3.64 fF in all, or 4.3 and 4.0 fF with the coupling counted twice. The figures come from
the extracted layouts (`signoff extract` of a scratch configuration with both latches).
