# Band centring two bands off after a large search error

Centring counted the neighbour band for 128 cycles and moved at most one band. One count in 128 is
about a third of a band step when the bands lie 2.1% apart, and a forced search error of -3.7% left
the search three bands off. The loop model locked on band 14 at code 72 instead of band 16.

Fix: the count only starts the first move. The settled codes on the two bands then give the band
step exactly, and later moves jump as many bands as bring the code within half a step of 128, or
return when a move went too far. Every lock case of the loop model, ±3.7% included, now ends on the
band nearest the centre, with the latest lock 14.68 us after reset release (runs/rtl/r3/model_final).
