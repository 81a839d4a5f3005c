======================
tub-smith row template
======================

1. Design
=========

Every cell of the library is drawn on one row template. The NMOS band sits in an isolated p-tub,
a PWell region over nBuLay that is closed below by an NWell ring at the VSS rail and above by the
PMOS NWell. Rows flip about their shared rails, so two rows share the bottom NWell ring at VSS and
the PMOS NWell at VDD. Cells abut on their left and right edges with tub, nBuLay, NWell,
ThickGateOx, NWell tie and rails continuous, so that a row holds one tub. Every number below is
held once, in ``tech/template.tcl``, which the generator and the LEF writer read. The kit rule
sizes that the generator draws with (grid, contact, enclosures, spaces) are named there as well.
The one value still written in a recipe is the dummy poly of ``FILL``, 0.20 um wide and 0.07 um
inside the device bands.

2. Fixed numbers of release 0.1
===============================

The vertical stack is given in um from the cell's bottom edge (the centre of the VSS rail).

==============================  ====================  ===============================================
item                            value                 reason or rule
==============================  ====================  ===============================================
row height                      5.46                  13 horizontal tracks
site                            TubSite, 0.50         symmetry Y
Metal1 rails                    0.44 wide             VSS centred on 0, VDD centred on 5.46
horizontal tracks (M1, M3, M5)  pitch 0.42, at 0.21
vertical tracks (M2, M4)        pitch 0.50, at 0.25   every pin crosses one with room for a Via1
nBuLay                          -0.31 to 6.23         whole cell width
bottom NWell ring               -0.31 to 0.31         NWell-nBuLay ring of 0.62, nmosi.d
tub (PWell over nBuLay)         0.31 to 2.36
NMOS active band                0.93 to 1.74          NW.d1 0.62 from the ring, nmosi.b 1.24
PMOS NWell                      2.36 to 6.23          NW.d1 0.62 above the NMOS band
PMOS active band                2.98 to 4.87          NW.c1 0.62; top at most 4.88
PMOS pSD                        2.58 to 5.27          pSD.i1 0.40 around the gate
NWell tie (N+)                  5.31 to 5.61          pSD.d1 0.03 from the pSD, NW.e1 0.62 below 6.23
ThickGateOx                     -0.31 to 6.23         whole cell width, as a mask hint
active to left or right edge    0.11 or more          Act.b 0.21 across an abutment
tub tie to left or right edge   0.19                  pSD.b 0.31 between the ties of abutted taps
X1 device widths                NMOS 0.81, PMOS 1.89  one finger each, ratio 2.33
release gate lengths            NMOS 0.60, PMOS 0.50  3.3 V condition of the process specification
finger pitch                    0.98                  longer gate plus a contacted gap of 0.38
==============================  ====================  ===============================================

The pin shapes are Metal1. Inputs sit on a gate in the gap between the bands, outputs on the drain
column, and each crosses at least one vertical track.

3. Gap between the bands
========================

The gap between the NMOS and PMOS bands (1.74 to 2.98 um) holds the gate wiring. Gates stand on
one finger pitch of 0.98 um in both bands, so that an NMOS gate and the PMOS gate above it can be
one straight poly line. Where a series stack needs it, a diffusion column is left without a
contact, and the two gates beside it share that node. The gap is laid out as follows.

================  ==============  =================================================
item              y, um           use
================  ==============  =================================================
bottom poly bar   1.81 to 1.96    joins neighbouring NMOS gates
lane 1            1.86 to 2.07    Metal1, first input
lane 2            2.25 to 2.46    Metal1, input pads
lane 3            2.64 to 2.85    Metal1, output
top poly bar      2.78 to 2.91    joins neighbouring PMOS gates
================  ==============  =================================================

Contacted columns end flush with their contacts (1.67 and 3.05 um), so that the lanes keep 0.18 um
of Metal1 space. A lane contact keeps at least 0.14 um from both bands (Cnt.e). An input pad is
0.44 um long, for the Metal1 area rule and for a Via1 with its end cap. In AOI21X1 the node between
the parallel and the series PMOS joins on a Metal2 bar across the PMOS band, because all three
lanes are taken; its LEF carries that bar as an obstruction. NOR2X1 joins the output columns of
its PMOS band on such a bar, so that the middle column stays out of the two input lanes.

4. Tap policy
=============

The tub is tied only in ``TAPBB`` and in the inner side of ``ENDCAP``, each with a P+ tie in the
NMOS band and VNB on a Metal3 pin on horizontal track 3 (y = 1.47), drawn edge to edge so that the
pins of abutted taps merge. Every row carries its own ties, because neighbouring rows never share a
tub. Ties stand no more than 10.5 um apart along a row, so that every NMOS active is within 5.25 um
of a tie and LU.b (20 um) is never approached. The PMOS NWell is tied to VDD in every cell by an N+
strip under the VDD rail that runs edge to edge.

The pitch comes from the tub bench, which switches a whole tap segment at once and reads the tub
midway between two ties. One segment is filled with INVX1, one with NAND2X1 switching both inputs
and one with INVX4, the densest cell. Each cell is driven by an inverter, and its output is loaded
by four inputs of that same inverter, so that the edge and the load scale with the cell. INVX1 and
NAND2X1 are driven by INVX1, and INVX4 by INVX4. The bench prints the worst excursion over every
segment and both input edges. At the first pitch tried, 15 um, the NAND2X1 segment reached 0.312 V
at tt against the 0.3 V limit of the specification, so the pitch was set to 12 um. With the INVX4
segment added, 12 um gave 0.321 V at ff_fbb and 0.307 V at ff_hot_fbb in a spec-only sign-off run.
The pitch was then lowered in whole sites. In bench runs on the netlists of that sign-off run,
ff_fbb gave 0.311 V at 11.5 um, 0.301 V at 11.0 um and 0.291 V at 10.5 um.

The bounce at 10.5 um is given below, from a second spec-only sign-off run (signoff 1.6c). The
INVX4 segment at the rising input edge is the worst at every corner.

==========  =========  ===========  =========  =========
corner      INVX1 (V)  NAND2X1 (V)  INVX4 (V)  worst (V)
==========  =========  ===========  =========  =========
tt              0.183        0.214      0.236      0.236
ss              0.146        0.173      0.189      0.189
tt_rbb          0.183        0.212      0.236      0.236
tt_fbb          0.187        0.217      0.239      0.239
ss_rbb          0.144        0.169      0.188      0.188
ss_fbb          0.151        0.180      0.193      0.193
ff_fbb          0.228        0.242      0.291      0.291
ff_hot_fbb      0.215        0.246      0.278      0.278
==========  =========  ===========  =========  =========

At the forward-biased corners at 125 C the tub bench also reports the peak tub potential on the
NMOS source junctions (VNB plus bounce) and the peak current in the ties of one segment. At 10.5 um
the INVX4 segment reaches 0.578 V at ff_hot_fbb against the 0.5 V row, and 0.493 V at ss_fbb, in
the same run. In earlier bench runs with the INVX1 and NAND2X1 segments only, the pitch had to fall
to 7 um before ff_hot_fbb passed (0.485 V), which is narrower than AOI21X1 (7.50 um), so such a
pitch would leave that cell no place between two ties. The pitch is therefore not lowered for this
row, and the miss is listed. A forward bias of +0.2 V passed in the same runs (0.461 V at
ff_hot_fbb), but the bias points are the client's and are not moved to pass a row. The peak tie
current is the charge that the switching edge couples into the tub. It did not fall under 1 uA at
any pitch from 7 to 12 um or bias from +0.2 to +0.3 V in those runs. At 10.5 um it is 87.5 uA at
ss_fbb and 125.9 uA at ff_hot_fbb, both in the INVX4 segment, against 1 uA. It grows as the pitch
shrinks, from 77.8 and 111.3 uA at 12 um in the first run.

``ENDCAP`` is 2.00 um wide. Its outer 0.62 um is an NWell wall over nBuLay that closes the ring.
Its tub tie starts 1.24 um from the outer edge (nmosi.b), and its NWell tie 0.62 um from it (NW.e1).
It is placed mirrored at the right end of a row. ``TAPBB`` is 1.00 um wide.

``ENDCAP`` is declared in LEF as ``CLASS ENDCAP PRE``. LEF requires a subtype after ``ENDCAP``, and
OpenROAD discards the whole library on a bare ``CLASS ENDCAP``. No subtype names a cap used at both
ends of a row, so the one for the start of a row is given. OpenROAD's ``tapcell`` accepts the cell as
its end-cap master and places it at both ends of every row, mirrored at the right end, with the status
LOCKED, so the placer leaves it where it stands (OpenROAD 26Q2, 5 rows, run while this class was
chosen). ``TAPBB`` stays ``CORE WELLTAP`` and ``FILL`` ``CORE SPACER``.

In a block the ties are placed by ``taps::insert`` of ``block/taps.tcl``, not by ``tapcell``, whose
checkerboard leaves twice the given distance between taps of one row. Every row gets ``ENDCAP`` at
both ends, mirrored at the right end (MY in an R0 row, R180 in an MX row), and ``TAPBB`` between
them, all FIXED. Distances are taken between tie centres, which lie 1.525 um from the outer edge of
``ENDCAP`` and in the middle of ``TAPBB``. The span between the two end-cap ties is split into the
fewest equal gaps within the pitch, and each ``TAPBB`` is put on the site nearest its share. A gap
that the rounding pushes past the pitch costs one more ``TAPBB``, which did not happen in any row of
4 to 200 um (unit test ``taps-2.2``).

The tie check ``block/tiecheck.tcl`` reads a placed or routed database and prints one line per row
with its largest tie gap and the farthest reach of a logic cell, which is the largest distance from
any point of the cell outline to the nearest tie centre. A row fails when it has no tie, when two
neighbouring ties stand more than the pitch apart, or when the reach exceeds half the pitch. A cell
outside every row, or not placed, fails the check as well.

Logic cells and ``FILL`` carry no tie, so their VNB pin is the tub itself. Their LEF gives it as the
tub rectangle of section 2 across the whole cell on ``LOCKED``, a masterslice layer of the kit's
technology LEF that no router uses. With a VNB pin that has no shape, OpenROAD warns for every
instance (ODB-0034) as soon as it locates pins, for example in ``optimize_mirroring``. The ``LOCKED``
form removed the warning in a small placed and routed block and passed the OpenROAD read of
``gen/lefcheck.tcl`` and signoff ``lef``, ``lvs`` and ``abutment`` (signoff 1.6c, OpenROAD 26Q2, run
in a copy of the project with rebuilt views). Ports on ``GatPoly`` and on ``OVERLAP`` also removed
the warning and passed the OpenROAD read and signoff ``lef`` and ``lvs``. They were not taken, because
``GatPoly`` is drawn poly, which Magic reads as poly, and ``OVERLAP`` marks a cell outline in LEF.
Magic's ``lef read`` reports ``LOCKED`` as an unknown layer and skips the shape.

In a block, ``block/flow.tcl`` wires VNB as a Metal3 stripe along every row, on the VNB track and at
the pin height, so that the stripe covers the VNB pin of every ``TAPBB`` and ``ENDCAP`` exactly.
Metal4 straps 0.5 um wide at a pitch of 30 um join the stripes to the block's VNB pin. VDD and VSS
stay on the Metal1 rails with Metal4 straps 1.0 um wide at the same pitch, and VNB never touches a
rail. The flow stops when a tie pin lies on no stripe, because the tub joins the ties as well and
LVS would not find a tie that misses its stripe. The VNB pin keeps its height of 0.30 um, which
leaves 0.17 um to a minimum-width wire on Metal3 tracks 2 and 4, under M3.b (0.21 um). The router
keeps both tracks free beside every stripe. In the routed ``sensor_if`` block (26 rows, OpenROAD
26Q2 and signoff 1.6c, run in a copy of the project) no Metal3 signal wire ran on tracks 2 to 4 of
any row, detailed routing ended with no violation, and signoff ``routed`` found no DRC violation. A
pin 0.22 um high would free tracks 2 and 4, and ``TAPBB`` and ``ENDCAP`` rebuilt at that height
passed signoff ``drc``, ``abutment``, ``lvs`` and ``lef`` in a copy of the project.

5. Values added or moved
========================

No value of the plan's template moved. These were added, each for the reason given.

- ThickGateOx covers the nBuLay rectangle, -0.31 to 6.23, not only the cell rectangle. Magic adds
  its own ThickGateOx around every thick-oxide diffusion, grown by 0.27 um, which reaches 5.88 above
  the NWell tie. A hint that covers all of it leaves one straight-edged shape per row. Magic
  writes the hint to GDS but writes its value empty into the ``.mag`` file, so the GDS is the
  layout view that is judged.
- The PMOS pSD is drawn edge to edge as a mask hint. Magic grows pSD from each gate by 0.40 and
  from each diffusion by 0.18, which left notches of 0.20 um between abutted inverters, under
  pSD.b (0.31).
- The tub ties of ``TAPBB`` and ``ENDCAP`` stand 0.19 um from the cell's side. At 0.11 um the pSD
  of two abutted taps came 0.16 um apart, under pSD.b.
- The Metal2 pad of the VNB via stack is 0.50 by 0.30 um, for M2.d (0.144 um2).

6. Generator parameters
=======================

A release cell is drawn at the values of the cell list alone. A cell can carry generator options of
its own in the table ``::cell_options`` beside the cell list, and its release build takes them in
place of the template's values. A named variant can ask for other values within the ranges of its
recipe, which are given in the table below. Any other value stops the build with a message that
names the parameter and its allowed range, and no view is written. Gate lengths go in steps of
0.01 um, so that both gate edges stay on the 5 nm grid.

===================  ============================  ==============  ===================================================
parameter            inverter, nand, nor, aoi21    buffer          reason
===================  ============================  ==============  ===================================================
``nmos_l``           0.45 to 2.00 um               0.60 um         minimum of Gat.a3 (SG13G2 Layout Rules, GatPoly)
``pmos_l``           0.40 to 2.00 um               0.50 um         minimum of Gat.a4 (SG13G2 Layout Rules, GatPoly)
``drive``            1 to 4                        2               one finger, or one copy of a stack, per drive step
``multiplier``       1 to 4 over drive             1               drive times multiplier at most 4
``kit``              ihp-sg13g2                    ihp-sg13g2      the only kit of the template
===================  ============================  ==============  ===================================================

Both devices of an inverter stand on one finger pitch, the longer gate plus the contacted gap of
0.38 um. The pitch is never less than 0.88 um, because the input pin stands on the gate between
two Metal1 columns and must keep M1.b (0.18 um) from each. The shorter device takes the spare
pitch in its contact gaps. The gates are joined across the gap at the shorter of the two lengths.
A bridge wider than a gate would stand beside that gate's diffusion and fail Gat.d. The cell is
the diffusion of all fingers plus 0.11 um on each side, rounded up to whole sites. A logic cell
must fit the 9.50 um between two ``TAPBB`` at the 10.5 um tie pitch, and the build refuses a wider
one with a message, so four fingers are drawn up to 1.86 um (9.50 um wide) and refused from
1.87 um (10.00 um).

The nand, nor and aoi21 recipes stand on the same pitch and join their gates at the shorter length
in the same way. Their finger factor f, drive times multiplier, draws the pattern of the release
cell f times side by side, so that every device has f times its fingers. NAND2X2 is NAND2X1 at
f = 2, with four fingers on each series NMOS and on each PMOS. Neighbouring copies share
their end column. In AOI21X1 every other copy is mirrored, because its PMOS pattern starts and ends
on different nets, and the C fingers of two neighbouring copies then share one poly bar.

With one copy, every output column reaches its output lane through a gap in the input lanes. With
more copies the input lanes run on past those gaps, so only the outermost output columns reach
the lane, and the others stop at their contacts and join them on a Metal2 bar. In AOI21X1 the C
pads divide input B on lane 2 into pieces, which join through a Via1 on each piece and a bar of
their own. From f = 3 on, the C pads join in the same way. The bars are placed as follows.

===========  ========  ============================================================
bar          y, um     use
===========  ========  ============================================================
output bar   1.25      NMOS output columns of NAND2 and AOI21, from f = 2
lower bar    1.80      pieces of input B of AOI21, from f = 2
upper bar    3.15      input C pads of AOI21, from f = 3
band centre  3.925     PMOS output columns of NOR2 and node p of AOI21, at every f
===========  ========  ============================================================

The lower bar stands 0.25 um from the output bar and from a Via1 pad on lane 2, over Mn.b
(0.21 um).

The width rule of the build sets how far each recipe reaches between two ties. The longer gate
sets the pitch, so the limit applies to the longer of ``nmos_l`` and ``pmos_l``, whatever the
shorter one is. The reach is given in the table below, and one step of 0.01 um past each longest
gate gives a cell 10.00 um wide.

======  ===  ==================  =============
recipe  f    longer gate, um     width, um
======  ===  ==================  =============
nand    1    0.45 to 1.86        4.50 to 9.50
nand    2    0.45 to 0.74        8.00 to 9.50
nor     1    0.45 to 0.74        8.00 to 9.50
aoi21   1    0.45 to 0.90        7.00 to 9.50
======  ===  ==================  =============

Every other factor is refused at any length. At the shortest gates NAND2 at f = 3 is 11.50 um wide,
NOR2 at f = 2 is 15.00 um and AOI21 at f = 2 is 13.00 um.

Before any view is written, the build checks that diffusion, poly and their contacts lie inside the
cell outline, and that ties, metal and vias stay between its left and right sides. A cell that
fails is refused like a wrong parameter. Whether the drawn nets match the schematic is left to
signoff ``lvs``.

The inverter variants below were built with the generator of commit 6747802 and run through
``signoff run --only drc,lvs`` (signoff 1.6c) in a copy of the project, each with a configuration that names the variant GDS, a LEF of the
variant's own size and a copy of ``INVX1.cdl`` at the requested lengths and finger count. The
drawn lengths were read back from the GDS (GatPoly AND Activ, extent along the channel).

=====================================  ========  =========  =========  ====  ====
options                                width um  NMOS L um  PMOS L um  DRC   LVS
=====================================  ========  =========  =========  ====  ====
``nmos_l 0.45``                        1.50      0.45       0.50       pass  pass
``nmos_l 0.60``                        1.50      0.60       0.50       pass  pass
``nmos_l 2.0``                         3.00      2.00       0.50       pass  pass
``pmos_l 0.40``                        1.50      0.60       0.40       pass  pass
``pmos_l 0.50``                        1.50      0.60       0.50       pass  pass
``pmos_l 2.0``                         3.00      0.60       2.00       pass  pass
``drive 2``                            2.50      0.60       0.50       pass  pass
``drive 4``                            4.50      0.60       0.50       pass  pass
``multiplier 2``                       2.50      0.60       0.50       pass  pass
``drive 4 nmos_l 0.45 pmos_l 0.40``    4.50      0.45       0.40       pass  pass
``drive 4 nmos_l 2.0 pmos_l 2.0``      10.50     2.00       2.00       pass  pass
=====================================  ========  =========  =========  ====  ====

The last row is now refused by the width rule above, as are the builds of the sweep below that
come out wider than 9.50 um.

A wider sweep of 271 inverter builds passed both checks in the same way. It took 1 to 4 fingers
with every pair of NMOS lengths 0.45, 0.50, 0.55, 0.60, 0.87, 1.23 and 2.00 um and PMOS lengths
0.40, 0.45, 0.50, 0.60, 0.87, 1.23 and 2.00 um, each length alone from its minimum to 2.00 um in
steps of 0.05 um, single builds at NMOS and PMOS lengths of 0.46 and 0.41, 0.49 and 0.49, and
0.51 and 0.40 um, 1.99 um on each device, and three fingers.
Eight variants also passed ``--only abutment`` beside ``TAPBB`` and ``ENDCAP``: each length alone at
its minimum and at 2.00 um, both lengths at their minimum, ``drive 2``, and ``drive 4`` with both
lengths at their minimum and at 2.00 um.

The stacked variants below were built with the recipes described above and run through
``signoff run --only drc,lvs`` (signoff 1.6c) in a copy of the project. Each run had a
configuration that names the variant GDS beside the release ``TAPBB`` and ``ENDCAP``, a LEF of the
three written by ``gen/lef.tcl``, and a CDL made from the cell's own CDL with every device repeated
f times at the requested lengths. Series nodes were renamed in each copy, and node p of AOI21 is
shared by all copies, as in the layout. Options not given take the release values.

========  =============================================  ========  ====  ====
cell      options                                        width um  DRC   LVS
========  =============================================  ========  ====  ====
NAND2X1   ``nmos_l 0.45 pmos_l 0.40``                    4.50      pass  pass
NAND2X1   ``nmos_l 1.86``                                9.50      pass  pass
NAND2X1   ``nmos_l 1.86 pmos_l 0.40``                    9.50      pass  pass
NAND2X1   ``pmos_l 1.86``                                9.50      pass  pass
NAND2X1   ``nmos_l 0.45 pmos_l 1.86``                    9.50      pass  pass
NAND2X1   ``nmos_l 1.86 pmos_l 1.86``                    9.50      pass  pass
NAND2X1   ``multiplier 2``                               8.50      pass  pass
NAND2X1   ``drive 2``                                    8.50      pass  pass
NAND2X1   ``multiplier 2 nmos_l 0.45 pmos_l 0.40``       8.00      pass  pass
NAND2X1   ``multiplier 2 nmos_l 0.74 pmos_l 0.40``       9.50      pass  pass
NAND2X1   ``multiplier 2 nmos_l 0.45 pmos_l 0.74``       9.50      pass  pass
NAND2X1   ``multiplier 2 nmos_l 0.74 pmos_l 0.74``       9.50      pass  pass
NOR2X1    ``nmos_l 0.45 pmos_l 0.40``                    8.00      pass  pass
NOR2X1    ``nmos_l 0.74``                                9.50      pass  pass
NOR2X1    ``nmos_l 0.74 pmos_l 0.40``                    9.50      pass  pass
NOR2X1    ``pmos_l 0.74``                                9.50      pass  pass
NOR2X1    ``nmos_l 0.45 pmos_l 0.74``                    9.50      pass  pass
NOR2X1    ``nmos_l 0.74 pmos_l 0.74``                    9.50      pass  pass
AOI21X1   ``nmos_l 0.45 pmos_l 0.40``                    7.00      pass  pass
AOI21X1   ``nmos_l 0.90``                                9.50      pass  pass
AOI21X1   ``nmos_l 0.90 pmos_l 0.40``                    9.50      pass  pass
AOI21X1   ``pmos_l 0.90``                                9.50      pass  pass
AOI21X1   ``nmos_l 0.45 pmos_l 0.90``                    9.50      pass  pass
AOI21X1   ``nmos_l 0.90 pmos_l 0.90``                    9.50      pass  pass
========  =============================================  ========  ====  ====

Four of them also passed ``--only abutment`` beside ``TAPBB`` and ``ENDCAP``: NAND2X1 at
``multiplier 2`` with both lengths at their minimum and with both at 0.74 um, NOR2X1 with both
lengths at 0.74 um, and AOI21X1 with both at 0.90 um.

The factors that the width rule refuses were also drawn in a second copy of the project whose tie
pitch was raised to 40 um, so that the build let them through. NAND2X1 at f = 3 and 4, NOR2X1 at
f = 2 and 4 and AOI21X1 at f = 2, 3 and 4, all at both minimum lengths, and AOI21X1 at f = 2 with
both lengths at 2.00 um passed ``signoff run --only drc,lvs`` in the same way. These cells are not
part of the library, and the run checks only that the drawing of a repeated pattern stays sound.

A cell drawn below 0.60 um (NMOS) or 0.50 um (PMOS) lies outside the 3.3 V operating condition of
the SG13G2 Process Specification (2.4 HV-NMOS and 2.5 HV-PMOS). Its layout carries the property
``outside_condition``, its LEF macro a property of the same name, declared under
``PROPERTYDEFINITIONS``, and its Liberty cell an attribute of the same name, declared by a
``define`` statement of the library. Such a cell can be listed and built, but it is not a release
cell. ``params::release_cells`` leaves it out, and the sign-off configuration must not list it. No
cell of the library is drawn below these lengths.

7. Cells of release 0.2
=======================

Every stage reads the role of each port (signal input, signal output, supply, ground or tub bias)
from one table in ``cells.tcl``, beside the cell list. The table gives the node that the benches tie
a supply to, its level at a corner, its LEF use and its Liberty ``pg_type``. A new logic cell is
therefore an entry in the cell list, a recipe, a CDL and its rows in the sign-off configuration.

The release 0.2 cells are drawn as follows.

=========  ==========  =========  ===============================================================
cell       width (um)  area um2   drawing
=========  ==========  =========  ===============================================================
INVX2      2.50        13.65      inverter recipe at 2 fingers
INVX4      4.50        24.57      inverter recipe at 4 fingers
BUFX2      3.50        19.11      a 1-finger stage into a 2-finger stage on one diffusion
NOR2X1     8.50        46.41      3 NMOS fingers per input, 4 fingers on each series PMOS
TIEHI      2.50        13.65      diode-connected NMOS holds the output PMOS gate, with a keeper
TIELO      1.50        8.19       diode-connected PMOS holds the output NMOS gate
NAND2X2    8.50        46.41      nand recipe at multiplier 2
INVX1L10   2.00        10.92      inverter recipe at L 1.00 um on both devices
=========  ==========  =========  ===============================================================

A variant cell is named after its base cell. The number after X is the finger factor, drive times
multiplier, which is the finger count of each device of an inverter and the number of copies of
the pattern of a nand, nor or aoi21 cell. A suffix L followed by ten times the gate length in um
gives a gate length other than the release one, drawn on both devices. NAND2X2 is therefore NAND2X1 at
multiplier 2, and INVX1L10 is INVX1 at L 1.00 um, which trades drive for a smaller spread through
its larger gate area. On an inverter the multiplier and the drive draw the same devices, so INVX2
and INVX4 serve as INVX1 at multiplier 2 and 4, and no other multiplier variant of INVX1 is drawn.

The first stage of BUFX2 has one finger. Loaded by four BUFX2 inputs, a first stage of s fingers
into the 2-finger output stage gives stage efforts of 2/s and 2s, whose sum is least at s = 1. In
one ngspice run of fanout-of-four chains at tt, the 1-finger first stage gave 217.3 ps against
240.5 ps for a 2-finger one.

NOR2X1 needs more width than the two PMOS fingers per series device of the plan. In noise-margin
runs on the schematic at all eight corners, 1 NMOS and 2 PMOS fingers gave NMH 0.840 V at ss_rbb,
2 and 2 gave NML 0.874 V at ff_fbb, and 2 and 3 gave NMH 0.8997 V at ss_rbb. Three NMOS fingers per
input and four on each series PMOS give 0.954 V at the worst corner. Half of the PMOS stacks put A
next to the output and half put B there, so both inputs switch at the same threshold.

Neither tie cell has a gate on a rail. In TIEHI a diode-connected NMOS holds the gate of the output
PMOS. Its drain lies in the tub, so under reverse tub bias its junction leakage pulled that gate
to -260 mV at tt_rbb and -517 mV at ss_rbb, which puts 3.56 V across the PMOS gate oxide at tt_rbb.
A keeper NMOS, gated by the output, holds the node at VSS. TIELO needs no keeper, because its held
node sits in the NWell at VDD. The tie bench loads each output with ten INVX4 inputs and 1 uA, and
the rows ``TIEHI_level`` and ``TIELO_level`` (at most 100 mV off the rail) and ``TIEHI_hold`` and
``TIELO_hold`` (held gate at most 50 mV beyond its rail) judge it at every corner.
