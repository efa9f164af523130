# I heavier than Q after layout

The extracted top cell carries 2.61 fF more on i than on q and 3.26 fF more on in than on qn, in
addition to the 4 fF balance capacitors (`signoff extract` of nbc_div4, extracted layout). At
about 1 ps per fF, as measured when the balance was tuned, clk_q would come some 3 ps early.

Cause: the balance was tuned with ideal capacitors on i and in. Drawn as cap_cmim, each
capacitor needs a drop from channel B, a Metal2 stub, a via stack and a TopMetal1 lead, which add
1.93 fF on i and 2.07 fF on in. The I and Q wiring is otherwise mirrored and differs by 0.68 and
1.20 fF, from the slave's input wiring against the feedback buffer's and from the i-in coupling.

Fix (open): tune the balance again on the extracted netlist. Counting the connection as part of
the balance, a capacitor of about 2 fF would be needed, which the kit's minimum MIM (1.14 um,
2.1 fF) can still give.
