# Converter inputs coupled and one bottom plate loaded

The first drawn nbc_div4_conv took a and an from the left edge to the centre on two Metal2
tracks 0.25 um apart, so that both inputs had the same length before they turned out to the
bases of q1 and q2. The inverter chain sat under c2. The extracted layout (`signoff extract` of
a scratch configuration holding only this cell) gave 2.27 fF between a and an, more than half
of the 4.0 fF on each input. gan carried 4.86 fF against 4.44 fF on ga, because the bottom
plate of c2 covered o1, yb and y, and the wire of db ran under it.

Fix: the two input legs now run on Metal3 about 4 um apart, a above q1 and an below it, and
their vertical legs are chosen so that the two lengths differ by less than 1 um. The inverter
chain moved to the right of q2, level with db, so no wire of the chain runs under either cap.
In the same extraction the coupling between a and an is 0.22 fF, a and an carry 2.24 and
2.29 fF, and ga and gan 4.52 and 4.49 fF. The cell grew from 24.4 to 29.3 um in width.
