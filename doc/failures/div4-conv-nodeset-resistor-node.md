# Skew bench stopped on a node between two resistors

The first schematic run of the AC-coupled converter stopped in the search deck with "The needed
element doesn't exist in the matrix, but KLU mode cannot create a new element" and then "out of
memory", while the operating point deck before it had converged. The bench starts each deck by
.nodeset from the nominal operating point, and three nodes of the converter (the joint of the
two follower load resistors on each side and the middle of the gate bias divider) connected only
rppd resistors. The r3_cmc model gives such a node no diagonal element, and KLU refuses a
.nodeset on it.

Fix: each of those nodes carries its estimated wire load (1 fF of cparasitic) in the schematic,
and the extracted layout has wiring capacitance there, so the nodes have a diagonal element.
