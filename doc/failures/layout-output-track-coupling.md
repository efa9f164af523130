# Output tracks of a CML cell coupled to each other

nbc_div4_cbuf brings both follower outputs to its right edge on Metal3. Each track spans the
whole cell width and is tapped at its own follower, so y and yn carry the same length of wire
although yn has to cross the cell. The first drawing ran the two tracks at 0.8 um pitch over
30.6 um, and the extraction gave 2.64 fF from y to yn, which counts twice for the differential
signal, and 5.6 fF in all on each output against the schematic's estimate of 4 fF.

Fix: the tracks were moved 3.7 um apart, one over the tail transistors and one over the pair, and
narrowed to 0.2 um. The coupling fell to 0.46 fF and each output to 3.75 and 3.78 fF
(extracted layout, `signoff extract` of a scratch configuration with nbc_div4_cbuf). The same
tracks in nbc_div4_buf2 are 2.5 um apart, with 0.31 fF between them.
