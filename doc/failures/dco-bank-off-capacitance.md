# DCO span capped by the off capacitance of the cap bank

With every bank bit off the ring still ran no faster than 4.33 GHz at tt (band 0, fine 255),
against the 4.6 GHz that the band plan needs so that the slow corner keeps 3.4 GHz in a band
with its fine code near the centre. The binary bank also stepped unevenly, 6.7 % from band 7
to 8 against a 5 % budget.

Cause: an AC run of one bank side at 3 GHz read 65.5 fF with every bit off and 255.6 fF with
every bit on. Each switch node carried two 300 k rhigh resistors of the off-level divider, about
4.7 fF each on the node side, plus 1 fF of wire, the same for every bit. That fixed 10 fF does not
scale with the bit, so an off LSB kept 4.7 of its 8 fF and the LSB step was 3.3 fF against 6.6 fF
per unit of the MSB (binary weights 3.3, 4.5, 5.5, 6.2, 6.6 fF per unit).

Fix: one 150 k rhigh per switch node to an off-level line, with one 300 k/300 k divider per bit
in nbc_dco_bandbuf shared by the three banks, and the bit capacitors sized from the AC run so
that every bit adds about 7.0 fF per unit at tt (10.3, 18.4, 34.7, 67.3, 132.5 fF). A bank side now
reads 48 fF open and 266 fF closed, and with a fixed 88 fF per node the ring spans 1.78 to
4.87 GHz at tt with band steps of 1.8 to 3.3 %.
