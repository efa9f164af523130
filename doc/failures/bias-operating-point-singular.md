# Bias operating point needs gmin stepping

Decks that hold nbc_bias find their operating point only after gmin stepping at most corners.
The log first reports a singular matrix or a NaN from an npn13G2 thermal node, and the node it
names changes with the corner and with small changes to the deck (xbias.xqa2's emitter, the
source of xbias.xmot, xbias.fc, ib_latch). We ran the operating point of the DCO point deck
(nbc_bias and nbc_dco at band 8, fine 0, the bench's own diodes on ib_cml and ib_conv and its
dummy ring load, KLU) from the schematic, once with the bias and once with ideal current sources
that carry the bias currents of the same corner in its place (runs/biasop/summary.txt).

| Corner | Iterations with nbc_bias | Iterations with ideal sources |
|---|---|---|
| tt | 445, gmin stepping | 69, direct |
| slow | 822, gmin stepping | 123, gmin stepping |
| fast | 143, gmin stepping | 196, gmin stepping |
| slow-cold | 90, direct | 186, gmin stepping |
| fast-hot-low | 707, gmin stepping | 118, gmin stepping |

Each of these took 0.4 to 1.1 s of CPU, netlist parsing included.

## What it is not

No node of the bias is left without a DC path. An AC analysis at 1 uHz from the gmin solution at
slow solves without a singular matrix. We tried the following on the bias alone with diode loads,
and on the DCO deck for the series resistors (runs/biasop/exp/). None of them made the operating
point converge directly beyond the corners listed.

| Change (diagnostic only) | Corners run | Direct at | Runs |
|---|---|---|---|
| 1 Mohm from each of the 20 internal nodes to vss | slow, fast, slow-cold, fast-hot-low | none | v_F_every1m_CORNER |
| selft=0 on every npn13G2 of the deck | all five | tt | allns_CORNER |
| .nodeset of every bias node at its own operating point | slow, fast | none | nsx_CORNER |
| 1 kohm in series with each output, DCO deck | all five | slow-cold, as without it | ser1k_CORNER |
| the bias as it was before the fast charge | tt, slow, fast | none | old_CORNER |

A bleed small enough to keep the currents within 0.01 % carries a few nA, which is three orders
below the 1 Mohm that did not help.

## Cause

The kit's devices fail a direct Newton solve from the all-zero start at these corners on their own
(runs/biasop/single.txt). One npn13G2 diode fed by an ideal 100 uA source gets a NaN in its
thermal node and needs gmin stepping at 70 C and above, while from -40 C to 60 C it converges in
5 to 11 iterations. One 4 x 10 um by 1 um hv PMOS at a fixed gate voltage feeding that diode needs
gmin stepping at slow, fast, slow-cold and fast-hot-low, and at fast and slow-cold it still does
with selft=0. The DCO fed from ideal sources, with the bench diodes replaced by resistors, needs
gmin stepping at the same four corners (runs/biasop/exp/idealdco_nodiode_CORNER).

A change inside nbc_bias therefore can't make these decks converge directly except at tt. At tt
whether Newton lands directly changed with unrelated small edits of the bias deck (selft=0 on QB1
alone, 1 Mohm bleeds on nine nodes), so a fix found there would not hold, and the schematic was
left unchanged. In the two-device deck at fast, a 100 kohm bleed at the output gave a direct
solution, but it takes 9 % of the current, and 1 kohm in series with the diode did not
(runs/biasop/single.txt).

Holding the bias nodes by .ic at their operating point does not avoid gmin stepping in the DCO
deck either at the four corners other than tt, because the DCO's own diodes fail as above
(runs/biasop/exp/ic_dco_CORNER). The loop bench's start from .ic, described in the note on the
whole deck at the fast corner, remains the way to a quick operating point of the large decks.
