# Layout flow

Every drawn cell of nostrobeclock is a short Tcl script that Magic runs in batch. The script
places the kit's devices by their origin, asks for pin positions by name, and draws straight
wires, vias and port labels between them. There is no router and no generator of our own: MOS,
rppd and cap_cmim come from Magic's IHP device generators, and npn13G2 from the kit's cells.
The divider nbc_div4, with its nine leaf cells, is drawn this way.

![nbc_div4, 220.3 x 172.3 um](plots/layout_div4.png)

The picture of the whole divider is written by `make layout-plot` (layout/plot.py) from build/layout.

## Files

| File | Purpose |
|---|---|
| layout/devices.tcl | procs for devices, pins, wires, vias, ties and ports; sourced by every cell script |
| layout/npn_cells.py | KLayout: writes build/layout/kit/npn13G2.gds (cells npn13G2_nx1 to _nx3) and their pin table |
| layout/extblock.py | KLayout: adds EXTBlock to the rppd resistors in a GDS that Magic wrote |
| layout/CELL.tcl | one drawn cell; its name is the leaf schematic's |
| layout/plot.py | KLayout: renders drawn cells into one PNG |

`make layout` builds every `layout/nbc_*.tcl` into build/layout/CELL.gds and CELL.mag (with the
device cells beside them and Magic's log in CELL.log), and writes the LVS schematics
build/netlist/lvs/CELL.spice. An LVS schematic is the leaf netlist without its `cparasitic`
lines, which are estimated wire loads for simulation only. A new cell needs only its script in
layout/ and its leaf schematic in sch/.

## Writing a cell

A cell script looks like this (from nbc_div4_bias):

```tcl
source [file dirname [info script]]/devices.tcl
start_cell nbc_div4_bias

npn  q0 1 31.5 5.5
rppd r0 36.0 6.0 1.0 9.37

lassign [pin q0 E] ex ey
lassign [pin r0 R1] r1x r1y
track metal2 0.3 [list $ex $ey 33.6 $ey 33.6 $r1y $r1x $r1y]

label_port vss metal1 0.5 0
finish_cell nbc_div4_bias
quit -noprompt
```

Coordinates are in um. Each device is placed with its own origin at the given point, which is
the emitter centre of an npn13G2 (the middle emitter for Nx=3) and the centre of a generated
device. Wires are then drawn from `pin` results, so a change of device size moves the wires with
it. Ports are labelled on metal in the top cell, in the order of the schematic's port list.

Layers are Magic's names: metal1 to metal5, metal6 for TopMetal1, via1 to via4, via5 for
TopVia1. A cap_cmim has its top plate (the first terminal in the netlist, pin C1) on TopMetal1
and its bottom plate (C2) on Metal5, so both need a via stack to reach Metal1.

## Procs of devices.tcl

| Proc | Arguments | Does |
|---|---|---|
| start_cell | name | opens an empty top cell |
| npn | name nx x y ?orient? | npn13G2 with Nx = nx (1 to 3) |
| mos | name type x y w l ?ng? ?orient? | sg13_lv_nmos or sg13_lv_pmos (type nmos or pmos), gate contact on top only, no vias |
| rppd | name x y w l ?orient? | one rppd with square contacts (b=0); repeat the call for m |
| cmim | name x y w l | one cap_cmim |
| place | name cell x y ?orient? | any cell by its origin; the four procs above use it |
| pin | name pin | pin centre in the top cell: E, B, C of an npn; D, S, G of a MOS; R1, R2 of an rppd; C1, C2 of a cap |
| rect | layer x1 y1 x2 y2 | one rectangle |
| track | layer width {x y x y ...} | a wire through the points, every leg straight, ends extended by half the width |
| via | from to x y | via stack from metal level from to to (1 to 6), one cut a level, pads big enough for the area rules |
| ptap | x1 y1 x2 y2 | substrate tie: contacts in the box, pSD and Metal1 around |
| ntap | x1 y1 x2 y2 | well tie: contacts in the box, nSD and NWell around |
| label_port | name layer x y | port label on metal |
| finish_cell | name | writes build/layout/NAME.mag with its device cells, and NAME.gds |

`orient` is 0, h (mirrored left to right), v or 180; `pin` refuses the others. The mirror image
of a device is placed with h at the mirrored x, as q2 and r1 of nbc_div4_buf are.

## Checking a cell

The drawn cells are judged from their GDS by signoff, in a configuration of kind analog. Until a
cell has its place in the project's configurations, a scratch file under build/ serves. It needs
`kind`, `kit`, three corners (tt and two extremes) for the kind to validate, which were copied
from the corners of nbc_div4's locked limits, and the library:

```toml
[library]
cells = ["nbc_div4_bias", "nbc_div4_buf"]
layout = "build/layout/{cell}.gds"
schematic = "build/netlist/lvs/{cell}.spice"
```

No limits file or lock is needed for drc and lvs alone (the lock check is left out by `--only`).

```
make netlists layout
signoff run build/scratch.toml --only drc,lvs
signoff extract build/scratch.toml nbc_div4_buf
```

The extracted netlist is build/extracted/CELL.spice, with capacitance only. Times on this
machine, with one CPU (`taskset -c 0`): npn_cells.py 3 s once, Magic and extblock.py under 3 s a
cell, DRC 14 s and LVS 1 s for both cells, extraction 1.4 s.

## Cells drawn

| Cell | Size (um) | DRC | LVS |
|---|---|---|---|
| nbc_div4_bias | 37.0 x 12.0 | clean | 5 devices, 3 ports match |
| nbc_div4_buf | 17.2 x 33.1 | clean | 6 devices, 7 ports match |
| nbc_div4_buf2 | 14.8 x 35.0 | clean | 6 devices, 7 ports match |
| nbc_div4_cbuf | 30.8 x 33.1 | clean | 12 devices, 7 ports match |
| nbc_div4_latch | 13.0 x 42.6 | clean | 10 devices, 9 ports match |
| nbc_div4_latch2 | 13.0 x 44.5 | clean | 10 devices, 9 ports match |
| nbc_div4_conv | 46.3 x 25.9 | clean | 24 devices, 7 ports match |
| nbc_div4_load | 18.9 x 20.3 | clean | 2 devices, 3 ports match |
| nbc_div4 | 220.3 x 172.3 | clean | 175 devices, 11 ports match |

Repeated resistors and fingers are merged before the count. Every leaf cell is symmetric about
its vertical centre line in its differential parts. The leaf cells' own wiring is already close
to the schematic's estimates before the wires between cells: the cbuf outputs carry 3.75 fF of
the 4 fF estimate, and the latch emitter nodes 3.0 to 3.6 fF against 2 fF.

In nbc_div4_buf the pair, its loads, the input and output wires and the emitter node are mirror
images about the tail's centre line, which carries the common emitter wire. Only vb leaves on
the left. The extracted wiring gives 0.897 fF on both y and yn, 0.603 and 0.608 fF on a and an,
and 3.10 fF on ne, against the schematic's estimates of 4, 4 and 2 fF that also hold the wires
between cells (extracted layout, `signoff extract` of the scratch configuration above).

nbc_div4_conv is mirrored about the centre line of its tail in its front end: followers, coupling
caps, gate bias resistors, pair and mirror load, with the follower loads outside the caps and the
gate bias divider and the inverter chain on the right. The pair gates leave outwards to a via
beside the pair, so ga and gan run as mirror images to their bias resistor and cap. The pair and
the mirror are each two 4-finger devices side by side, mirror images of each other, and not
interdigitated. m4 has 4.125 um fingers against 4 um for m3, the designed offset of the
schematic, and is placed with its top edge level with m3's. Only the db output crosses to the right, on Metal3 over the gan riser. The tail
is one 2-finger device on the centre line.

## Traps

- Magic's npn13G2 generator writes GDS that the kit's deck refuses. npn_cells.py copies the kit's
  fixed npn13G2 cell from sg13g2_pr.gds for Nx=1, and takes Nx=2 and 3 from the kit's KLayout
  PCell, since the fixed library has Nx=1 only. Magic reads them after `gds readonly true`, so
  their layers reach the output GDS unchanged. Their pins come from the kit's own text labels.
- Magic writes rppd without EXTBlock (111/0), and LVS then finds no resistor. extblock.py adds it
  to the GDS, which is why the GDS and not the .mag is the judged layout.
- rppd needs `bar 0`, which gives rows of square contacts as in the netlists' b=0. The
  generator's default bar contacts lack 0.05 um of Metal1 around them (CntB.h1, three errors on
  nbc_div4_bias). devices.tcl always sets it.
- Keep an rppd's body and heads clear of an npn13G2's pSD outline: the 0.9 um rules from TRANS
  (npnG2.d1, npnG2.d2) and EXTB.c fail otherwise (doc/failures/layout-resistor-near-npn.md).
- The MOS generator's gate contact pad and the strips of a narrow device are below Metal1's
  minimum area (M1.d, 0.09 um2) until a wire lands on them, and its default vias leave Metal2
  stubs below M2.d. mos draws no vias, and every pin used must get a wire.
- With l = 0.13 um the gate contact pad comes within 0.18 um of a wire that leaves the drain or
  source strip upwards (M1.b). Leave such strips downwards, which is why mos draws no bottom gate
  contact.
- `cellname list self` gives the selected cell, not the top cell, after a `getcell`. pin loads
  each device cell to read its label, so it returns to the top cell by the name that start_cell
  kept. A `findlabel` also needs a fresh `box` after the `load`, or the box does not move.
- `writeall force` writes every cell in memory into the current folder, and complains about the
  startup cell "(UNNAMED)". start_cell deletes that cell, and finish_cell writes from
  build/layout.
- Magic's `wire`, `port`, `route` and `path` are commands, so the procs are named track and
  label_port.
- A well tie of 1 um width is said to be needed for NBL.a. A 0.3 um wide ntap beside a pmos passed
  the deck here, so the rule was not met in practice; it may hold for the kit's ntap1 PCell,
  which these scripts do not use.
- KLayout's DRC takes more than one thread; run signoff under `taskset -c 0` while another job
  needs the machine.

## Top cell floorplan

The top cell `nbc_div4` (layout/nbc_div4.tcl) places the built leaf cells by `place` and draws
only the calibration taps, the wires and the rails. Its I path lies left and its Q path right of
a vertical axis at x = 0 as mirror images, so i and in see the same wire as q and qn.

```
            I side                 x = 0                 Q side
 row 3            [Xf2] [Xs2] [Xm2]  [Xcf]                          TFF2, fb converter
       --- channel C: ib_conv, ib_cml, s2, s2n --------------------
 row 2  [tap][Xci]  [Xbi]    [Xload]    [Xbq]  [Xcq][tap]           buffers, converters
       --- channel B: ib_conv, ib_cml, i | q, in | qn -------------
 row 1               [Xm1]  [Xs1]  [Xf1]                            TFF1
       --- channel A: ib_cml ----------------------------------------
 row 0   [Xbias]            [Xin]                                   input buffer
         ib_conv ib_cml    inp inn    (bottom edge)
 vcc, vss and vdd trunks on Metal2 at both sides
```

The slave Xs1 and the input buffer sit on the axis. The master Xm1 is left of the slave and the
feedback buffer Xf1 right of it, so the master's outputs (i, in) and the slave's outputs (q, qn)
face each other across Xs1 in two mirrored gaps. Each gap carries two Metal4 columns up to
channel B, where i and in run left and q and qn run right as mirrored Metal3 tracks to the I
buffer Xbi, the Q dummy Xbq and the converters Xci and Xcq. The feedback buffer's inputs hang
on q and qn, so i and in carry the same pieces as open stubs: the column below the slave output
and a Metal5 leg over the master the length of the qn leg over Xf1. The ib_conv riser beside the
I converter's input columns has an open twin beside the Q converter.

TFF2 sits above the I buffer, whose output tracks span the cell and feed the TFF2 clock columns
directly. It is mirrored left to right so its clock inputs face the axis, and the feedback
converter Xcf is right of it. The bias is at the bottom left, under the ib_cml and ib_conv Metal4
trunks that rise to the channels. ib_cml reaches the vb of every CML cell by Metal3 branches in
channels A, B and C, and ib_conv the vbc of the three converters in channels B and C.

Each row's vss and vcc are Metal1 lines over the cells' own rails, joined at both sides to Metal2
trunks (2 um wide). vdd comes from the converters' Metal2 rails and the taps' well ties to a vdd
trunk at each side, and the two vdd trunks are joined on Metal3 under the cell. Signals run on
Metal3 along x, on Metal4 along y, and on Metal5 where they cross a cell.

The two calibration taps are drawn in the top cell, two inverters each beside the converter
output, the Q tap the mirror image of the I tap with its output left open on a Metal3 wire of the
same length as tap_i's.

| Port | Edge | Layer |
|---|---|---|
| vcc, vss, vdd | bottom, on the left trunks (also reachable on the right trunks) | Metal2 |
| ib_cml, ib_conv | bottom, left of centre | Metal4 |
| inp, inn | bottom, under the input buffer | Metal2 |
| clk_i, tap_i | left | Metal3 |
| clk_q, fb | right | Metal3 |

The cell is 220.3 x 172.3 um. It is DRC clean in the kit's deck and its LVS matches the joined
netlist without wire loads (175 devices, 11 ports), from `signoff run signoff/nbc_div4.toml
--only drc,lvs`.

### Extracted wiring

Capacitance of the flat extracted layout on each net, wire and leaf cell wiring together and
coupling included, from `signoff extract signoff/nbc_div4.toml nbc_div4` (extracted layout). The
nets i, in, q and qn end at the follower bases of the converters, so the converter inputs are in
their figures.

| Net | Total (fF) | To vss (fF) | Net | Total (fF) | To vss (fF) |
|---|---|---|---|---|---|
| i | 22.03 | 8.23 | q | 21.36 | 8.25 |
| in | 23.06 | 9.91 | qn | 21.90 | 9.52 |
| clk_i | 3.88 | 2.18 | clk_q | 3.88 | 2.18 |
| tap_i | 2.23 | 1.14 | tap_q | 2.23 | 1.14 |
| xci_fa, xci_fan | 4.65, 4.48 | 3.07, 3.02 | xcq_fa, xcq_fan | 4.65, 4.48 | 3.07, 3.02 |
| xci_ga, xci_gan | 4.80, 5.15 | 2.82, 2.77 | xcq_ga, xcq_gan | 4.80, 5.15 | 2.82, 2.77 |

I carries 0.67 fF more than Q on i and 1.16 fF more on in. That comes from the slave's input
wiring against the feedback buffer's and from the i-in coupling (7.26 fF against 6.89 fF for
q-qn), and it is the whole I/Q balance: the MIM that the schematic put on i and in, with its
connection, had made I 2.6 and 3.3 fF too heavy (doc/failures/layout-iq-balance-wiring.md). The
converters' gate nodes (ga, gan) and follower outputs (fa, fan) are the same on I and Q. Inside each converter gan
carries 0.35 fF more than ga, and it is the side that the db output crosses on Metal3.

### Traps of the top cell

- `start_cell` loads a cell of the same name if Magic can find one. With build/layout on the
  search path the second run loaded the previous top, and `delete` left its subcells in place,
  so every leaf cell placed after the first rebuild appeared twice and the deck reported hundreds
  of device errors. The path is added after `start_cell`.
- `writeall force` writes every cell in memory, which for the top includes the leaf cells that
  other scripts write at the same time. The top saves only itself and its own device cells.
- Magic's cap_cmim generator stops at 2 um (6.3 fF), while the kit's deck allows 1.14 um (MIM.a)
  and 1.3 um2 (MIM.f). Passing `wmin` and `lmin` of 1.14 draws smaller caps, but the generator
  keeps its top plate contact 0.2 um inside the MIM, and TopVia1 cuts need a 0.36 um border, so
  below 1.58 um the top plate has no cut (MIM.h, and LVS finds it open). Painting mimcc over the
  whole MIM in the generated cell gives one cut down to 1.14 um. No cell uses a MIM that small
  now.
- A `track` ends half its width past its last point. A Metal1 wire from a MOS strip of the tap
  inverters came within 0.14 um of the gate pad that way (M1.b), so those stubs are drawn as
  rectangles from the pin.
- Nets on the two sides that are joined nowhere else stay two nets: the first vdd trunks split
  vdd into the I side and the Q side in LVS.
