# Substrate ties at the edge of an abutted cell

The first `nbc_div4_latch` ran its substrate tie under the vss rail to 0.15 um from each side.
The cell itself was clean, but two of them abutted side by side, as the flip-flops of
`nbc_div4` may place them, failed pSD.b (0.31 um) and Act.b (0.21 um) where the ends of the two ties
met, since the tie's pSD reaches 0.1 um and its Activ 0.07 um beyond its contacts.

Fix: the tie stops 0.26 um short of each side, which leaves 0.32 um of pSD space between two
cells. The npn13G2 rings at the sides reach exactly to the edge, so their pSD merges with the
neighbour's and their Activ keeps 0.4 um. Two latches abutted, also with a mirrored neighbour,
pass the kit's deck (`signoff run --only drc` on a scratch configuration of the abutted pairs).
