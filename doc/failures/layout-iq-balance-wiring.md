# I heavier than Q after layout

The extracted top cell carries 2.61 fF more on i than on q and 3.26 fF more on in than on qn, in
addition to the 4 fF balance capacitors (`signoff extract` of nbc_div4, extracted layout). The
4 fF balance moved the skew by 4.4 ps in the schematic, so clk_q would come some 3 ps early. In
the I/Q skew bench the extracted divider gives -5.09 ps at tt against -0.72 ps for the schematic,
with -4.63 ps already at the CML outputs (doc/div4.md, I/Q skew).

Cause: the balance was tuned with ideal capacitors on i and in. Drawn as cap_cmim, each
capacitor needs a drop from channel B, a Metal2 stub, a via stack and a TopMetal1 lead, which add
1.93 fF on i and 2.07 fF on in. The I and Q wiring is otherwise mirrored and differs by 0.68 and
1.20 fF, from the slave's input wiring against the feedback buffer's and from the i-in coupling.

Fix (open): tune the balance again on the extracted netlist. The extracted difference nearly
covers the 4 fF by itself, so the capacitors would shrink to about 1.4 fF on i and 0.7 fF on in,
below the kit's smallest MIM (1.14 um, 2.1 fF). The connection then has to shrink as well, for
example with the capacitors' via stacks at the bottom edge of the load cell in place of the
Metal2 stubs, or q and qn get the same connection wiring as open stubs.
