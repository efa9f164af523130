# I heavier than Q after layout

The first extracted top cell carried 2.61 fF more on i than on q and 3.26 fF more on in than on
qn, in addition to the 4 fF balance capacitors. The extracted divider gave -5.09 ps at tt
against -0.72 ps for the schematic, with -4.63 ps already at the CML outputs.

Cause: the balance was tuned with ideal capacitors on i and in. Drawn as cap_cmim, each
capacitor needs a drop from channel B, a Metal2 stub, a via stack and a TopMetal1 lead, which
added 1.93 fF on i and 2.07 fF on in. The I and Q wiring is otherwise mirrored and differs by
0.7 and 1.2 fF, from the slave's input wiring against the feedback buffer's and from the i-in
coupling.

Fix: the balance capacitors and their connection are removed, and the difference of the drawn
wiring is the balance. The CML outputs i and q now read -0.45, -0.37 and -0.40 ps at tt, slow and
fast (build/signoff/iqbal-final-CORNER). The smallest MIM tried first (1.2 um, 2.35 fF) moved the
skew by only 1.0 ps. Note that Magic's cap_cmim generator keeps its top plate contact 0.2 um
inside the MIM, and the TopVia1 cuts need 0.36 um of border, so below 1.58 um the top plate is
left unconnected (MIM.h and an LVS mismatch). Painting mimcc over the whole MIM in the generated
cell gives one cut down to 1.14 um.
