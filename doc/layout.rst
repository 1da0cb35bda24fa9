===========================================
Layout of the mirrors
===========================================

1 Floorplan
===========

The layout script that ``rgcsize emit`` writes places every transistor in
rows, nmos at the bottom and pmos above, with a tap strip between rows and
a ring round each area. The C_GO units sit in a grid above the pmos area,
and the C_OS units in a row on top. The drawing library
(tool/layout_library.tcl) generates and measures each kind of cell with the
kit's generators, places the rows, routes, and writes the GDS. The emitted
script (layout/NAME.tcl) holds only the placement and the wiring order of
one design and sources the library.

The rows of rgc_mirror_10u are listed below, bottom up. R and O stand for
the two sides of a matched group, D for a dummy.

===== ====== ==================================================================
row   type   units
===== ====== ==================================================================
1     nmos   D, M_REF and M_OUT fingers as R O O R  O R R O, D
2     nmos   M_BIAS 1 to 3, D, M_OS segments as R O O R  O R R O, D, M_BIAS 4 to 6
3     nmos   M_CASR, D, M_B fingers as R O O R, D, M_CASO
4     pmos   D, M_PA parts as R O O R, D
5     pmos   D, M_PS segments, M_PD in the middle, D (O R PD R O)
6     pmos   D, M_PA parts as O R R O, D
7     pmos   D, M_PS segments as R O O R, D
===== ====== ==================================================================

2 Matching
==========

Every matched group (M_REF / M_OUT, M_BR / M_BO, M_OSR / M_OSO,
M_PAR / M_PAO and M_PSR / M_PSO) is built the same way:

* Each side is cut into an even count of equal units: the fingers of
  M_REF, M_OUT and M_B, the segments of M_OS and M_PS, and equal parts of
  M_PA. The size stage gives M_B an even finger count, M_OS a stack of two
  or four segments and M_PS an even segment count, so the emitter can
  always do so. It refuses a design that would need an odd count.
* Units are placed in blocks of four, ABBA and BAAB in turn. Every block is
  symmetric, so both sides share their centroid in x, and a row holds the
  same gate area of each side, so they share it in y too. Alternating the
  blocks also gives both sides the same spread about the centroid.
* No transistor cell is mirrored, so the current of every finger flows the
  same way in both halves.
* Every matched row ends in a dummy on each side. Dummies take the finger
  of the row and tie all terminals to the tap net.
* No Metal4 trunk passes over a gate of a matched group in a row that it
  crosses. A trunk is placed at the free x nearest the mean of its
  terminals, in a gap between cells, over a dummy, over an unmatched device
  (M_BIAS, the cascodes, M_PD) or outside the rows. Metal2 leaves each
  device over its source and drain columns and Metal3 runs in the channels,
  so neither crosses a gate. The cap grid and the C_OS row lie above every
  transistor row.

The layout script writes a table of the groups (layout/NAME.match.txt), and
``rgcsize match`` checks it in ``make gds``. The table gives, for each side,
the finger count, the gate area, the centroid weighted by gate area and
the orientations, then the centroid distance of each group, then the share
of each side's gate area under each metal layer that the script draws
(Metal1 to TopMetal1, the cap cells counted as plates over their whole
cell). The limits are listed below. A table that lacks a group, a side or
a layer, or whose printed distance disagrees with its centroids, is
refused.

===================================== ==================
figure                                limit
===================================== ==================
centroid distance of the two sides    at most 0.1 um
orientation                           one, the same for both sides
gate area of the two sides            equal
metal over the gates, each layer      equal within 0.1 points
===================================== ==================

The planted fault mirrored_m_bo of signoff/rgc_mirror_10u.toml draws the
fingers of M_BO mirrored, and the check must report it.

Every group of rgc_mirror_10u has a centroid distance of 0.000 um, one
orientation (N) and no metal of the script over any matched gate. A check
of the GDS with KLayout (gate as GatPoly and Activ, Metal4 over it) found
Metal4 only over gates of M_BIAS, M_PD and the dummies.

3 Gradient run
==============

study/gradient.tcl gives every transistor of the extracted netlist a
source in series with its gate, set to the V_TH shift at its position in
Magic's .ext file (the gate is lowered for an nmos and raised for a pmos,
so the magnitude of V_TH grows with the shift). The gradient is linear
and zero at the centre of the transistors. It runs an operating point at
tt, VDD 1.2 V, V_OUT 0.6 V, with an ideal 10 uA reference, and prints
I_OUT / I_REF and V(x) - V(y). ``make gradient`` runs it on the netlist of
the last signoff run.

The runs below were made with ``make gradient`` after ``make`` at commit
42a0d38 (after) and with the same script on the extraction of the layout
of commit 9b5790e (before), whose flat netlist was written again from the
saved .ext file by Magic's ext2spice with the options of signoff. Shifts
are against the run without a gradient.

=============== ============ ============ ============ ============
gradient        I_OUT/I_REF  V(x) - V(y)  I_OUT/I_REF  V(x) - V(y)
                before (%)   before (mV)  after (%)    after (mV)
=============== ============ ============ ============ ============
x, 1 mV/mm      -0.0029      +0.015       -0.0003      +0.0014
y, 1 mV/mm      0.0000       0.000        0.0000       0.0000
x, 0.1 mV/um    -0.291       +1.524       -0.025       +0.102
y, 0.1 mV/um    -0.0005      -0.004       -0.0008      -0.004
=============== ============ ============ ============ ============

At the typical 1 mV/mm the matched placement leaves 0.0003 % of ratio
error. The 0.1 mV/um case moves V_TH by up to 6 mV across the block, and
what is left there is second order: the currents of devices in weak and
moderate inversion depend exponentially on V_TH, so two sides with the
same centroid but a different spread still differ. A build with ABBA
blocks only (R O O R in both M_PA rows, not committed) gave -0.109 % and
+0.433 mV in that case, of which -0.079 % and +0.324 mV came from M_PA
alone. The ABBA and BAAB blocks give both sides the same spread and
brought it to the figures above. Segments of the M_OS and M_PS stacks
weigh slightly differently along the stack, which the centroid does not
see. Their share is estimated at 0.014 mV each at 0.1 mV/um.

The run with 1 mV on every finger of M_OUT alone gives the hand check.
With gm/ID of M_OUT at tt from the prediction (13.071 /V), I_OUT should
fall by 13.071 x 1 mV = 1.307 %. The run gives 1.3079 %.
tests/gradient.test repeats this comparison with a 5 % bound.

4 Cost
======

The figures below are from the layouts of commit 9b5790e (before) and of
the signoff run of ``make`` at commit 42a0d38 (after). Wire capacitances
are the sums of the extracted capacitors on each net.

====================================== ============= =============
figure                                 before        after
====================================== ============= =============
block (um)                             120.44 x      135.08 x
                                       136.17        171.80
block area (um2)                       16,400        23,207
wiring on x / y (fF)                   64.5 / 65.8   76.7 / 62.8
wiring on gcr / gco (fF)               58.6 / 99.6   104.2 / 138.4
wiring on gbr / gbo (fF)               84.2 / 79.7   121.1 / 126.6
====================================== ============= =============

The area grew by 42 %. The C_GO grid, moved off the pmos rows, takes
about 5,900 um2 of it. Four trunks (x, y, gbr and gbo) find no gap in
every row from the M_REF row to the C_OS row and run outside the rows,
which widens the pmos area. The two halves are no longer mirror images,
so x and y, and gcr and gco, see different wiring. The gcr wiring rose by
46 fF, which lowers the ratio of C_GO to the gcr capacitance that the
power-up order rests on. The startup rows still hold after extraction
(5.39 % at ff_cold for the ramp with the reference on, against 4.25 %
before).

4.1 The 100 uA mirror
---------------------

The same emitter lays out rgc_mirror_100u. Its cascodes and bias pmos
keep the gate areas of the 10 uA mirror at shorter lengths, so the rows
come out about as wide, and the pmos area needs two rows instead of four.
Two rules of the drawing were added for it. A device shorter than
0.44 um takes a single source and drain via at the end away from the
gate, because the full-width vias of the 0.2 um hold switch came within
M2.b (0.21 um) of its gate via. The C_GO grid takes the column count that
gives the least block area, where it took the least longer side before,
because eight units in one row made the 100 uA block 184 um wide. The
10 uA layout script is unchanged by both rules.

The table below compares the two blocks, from the signoff runs of both
mirrors in ``make`` at commit 61d37d2. Wire capacitances are the sums of the extracted capacitors on
each net.

====================================== ============= =============
figure                                 10 uA         100 uA
====================================== ============= =============
block (um)                             135.08 x      122.98 x
                                       175.45        183.76
block area (um2)                       23,700        22,599
C_GO units (28 um)                     6             8
C_OS units a side                      2 of 20 um    2 of 26 um
wiring on x / y (fF)                   76.8 / 61.0   143.7 / 141.0
wiring on gcr / gco (fF)               143.1 / 163.0 147.6 / 163.1
wiring on gbr / gbo (fF)               124.1 / 132.4 156.2 / 146.5
====================================== ============= =============

5 Limits
========

* Wire resistance is not extracted by the signoff run (capacitance only),
  so IR drop in the asymmetric routing is not checked. At 10 uA, 4 ohm of
  unmatched resistance in a source path would give 0.05 % of ratio error.
* The centroid table weighs the segments of a stack equally.
* The coverage figures count only metal that the script draws and the cap
  cells. Metal inside the generated cells is the same for every unit of a
  kind.
* No signoff row measures a gradient. The gradient run is a study, run
  at tt only.

6 Own rule checks
=================

Two rules of the kit are measured by the project's own KLayout scripts,
as well as by the kit's deck in the signoff run. rules/lu_b.py checks
LU.b, and rules/wide_spacing.py checks the space beside wide metal lines.
``make`` runs both on every layout that ``make gds`` writes (target
``rules``, ahead of the signoff run) and prints their figures. A script
exits with 1 on a violation and with 2 when it cannot run, for example on
a missing or unreadable file, a missing top cell or a layer that the
layer map lacks. Either stops ``make``. The layer numbers are read at run
time from the kit's KLayout layer table (libs.tech/klayout/tech/sg13g2.lyp),
because the kit's sg13g2.map holds the metal layers only.

6.1 LU.b
--------

SG13G2 Layout Rules Rev. 0.4, section 7.2.2, limits the space from any
portion of N+Activ inside PWell to a pSD-PWell tie to 20 um. The derived
layers are those of section 4.2 of the same document, listed below.

============== ==============================================
layer          definition
============== ==============================================
PWell          NOT (NWell OR PWell:block) OR PWell:drawing
nSD            NOT (pSD OR nSD:block) OR nSD:drawing
N+ active      Activ AND nSD AND PWell
substrate tie  Activ AND pSD AND PWell
============== ==============================================

The script finds, to 1 nm, the least radius at which the reach of the ties
covers every part of every N+ area. The reach is the Minkowski sum of the
ties with a 128-sided polygon inscribed in the circle, so the distance is
exact along x and y and is overstated by at most 0.03 % along a diagonal.
Note that the kit's deck flags only an N+ area that lies wholly beyond the
reach, while the script flags every part that does. The script prints the
figures below, then the bounding box of each part of N+ active that lies
farther than 20 um.

=================================== ===========================================
figure                              meaning
=================================== ===========================================
lu_b_nplus_areas, lu_b_ties         merged N+ areas and substrate ties
lu_b_max_um                         largest distance to the nearest tie (um)
lu_b_farthest_x_um, _y_um           a point at that distance
lu_b_violations                     parts of N+ active farther than 20 um
=================================== ===========================================

6.2 Wide-line spacing
---------------------

The rules checked are listed below, from sections 5.16, 5.17 and 5.25 of
SG13G2 Layout Rules Rev. 0.4. TM2.bR is not checked within IND regions
(note 1 of section 5.25).

============== ============= ============ ================ ============
rule           layer         line wider   parallel run     space at
                             than (um)    over (um)        least (um)
============== ============= ============ ================ ============
M1.e           Metal1        0.30         1.0              0.22
M1.f           Metal1        10.0         10.0             0.60
M2.e to M5.e   Metal2 to 5   0.39         1.0              0.24
M2.f to M5.f   Metal2 to 5   10.0         10.0             0.60
TM2.bR         TopMetal2     5.0          50.0             5.00
============== ============= ============ ================ ============

A line is wide where a square wider than the limit fits inside the metal.
The script shrinks the layer by half the limit and grows it back, as the
kit's deck does, so a narrow arm of a wide polygon is not wide. Only the
outline of the wide part counts as its side. The space is measured square
to two facing edges, and the parallel run is the overlap of their
projections. A pair is covered by a rule when one of its edges lies on the
side of a wide line and the run along that side exceeds the rule's run.
Pairs are looked for within ten times the rule's space, so a least space
of "none" means no covered pair within that distance. For each rule the
script prints NAME_pairs (covered pairs found), NAME_violations and
NAME_least_space_um, then one line with the space, the run and the
bounding box of each violation.

6.3 Results on the mirrors
--------------------------

The figures below were printed by ``make rules`` on the layouts of commit
61d37d2. Neither layout violates either rule. The rules not listed (M1.f,
M2.e to M4.e, M2.f to M4.f and TM2.bR) found no covered pair on either
layout.

================================ ================== ==================
figure                           rgc_mirror_10u     rgc_mirror_100u
================================ ================== ==================
N+ areas / substrate ties        40 / 1             67 / 1
LU.b largest distance (um)       9.075              9.790
point at that distance (um)      -29.695, 37.355    -42.640, 23.720
LU.b violations                  0                  0
M1.e pairs / violations          45 / 0             39 / 0
M1.e least space (um)            1.300              1.300
M5.e pairs / violations          18 / 0             24 / 0
M5.e least space (um)            1.000              1.000
M5.f pairs / violations          18 / 0             29 / 0
M5.f least space (um)            1.200              1.200
================================ ================== ==================

The substrate ties form one merged polygon (the ring and the tap strips),
which keeps every N+ area within 9.8 um of a tie. The wide Metal1 lines
are the ring and the strips, and the wide Metal5 lines are the capacitor
plates and their spine.

6.4 Test cases
--------------

tests/rules.test draws its case layouts with tests/cases/rules/draw_cases.py
into build/rules_cases/ at test time. The drawing script takes its layer
numbers from the layer table of the rules document, not from the kit's
map, so a misread map fails the cases. The cases and their results, from
``tclsh tests/rules.test`` with the mirror layouts of commit 61d37d2, are listed
below. Every case passed. Spaces and widths are in um.

========= ============================================= ====================================
test      case                                          result
========= ============================================= ====================================
rules-1.1 N+ area whose far side is 19.9 from the tie   19.900, within 0.005 of the drawing
rules-1.2 the same at 20.1                              20.100, part 20.000 to 20.100 found
rules-1.3 areas at 5 and 15 from their ties, both       15.000 in both orders
          orders
rules-1.4 area 10 to 12 on both axes from a tie corner  16.970 (16.971 drawn)
rules-1.5 N+ inside an n-well, 30 from the tie          not checked, 5.000 from the other
rules-1.6 P+ inside an n-well 2 from N+, tie at 25      not a tie, 25.000, violation
rules-1.7 N+ with no tie                                inf, violation
rules-2.1 0.22 beside a 0.31 Metal1 line, run 1.1       0.220, pass
rules-2.2 0.21 beside a 0.31 line, run 1.1              0.210, violation with its place
rules-2.3 0.21 beside a 0.30 line                       not covered
rules-2.4 0.21 beside a 0.31 line, run exactly 1.0      not covered
rules-2.5 two 0.31 lines 0.21 apart                     one violation
rules-2.6 spaces of 0.25 and 0.30, both orders          0.250 in both orders
rules-2.7 0.21 from a 0.20 and a 0.31 arm of a wide     pass and violation
          line
rules-3.1 0.24 beside a 0.40 line, Metal2 to Metal5     0.240, pass on each layer
rules-3.2 0.23 beside a 0.40 line, Metal2 to Metal5     0.230, violation on each layer
rules-3.3 0.23 beside a 0.39 line                       not covered
rules-4.1 0.60 beside a 10.01 line, run 10.5, Metal1    0.600, pass on each layer
          to Metal5
rules-4.2 the same at 0.59                              0.590, violation of M1.f to M5.f,
                                                        M1.e and M5.e pass
rules-4.3 a 10.00 line, or a run of exactly 10.0        not covered
rules-5.1 5.0 and 4.99 beside a 5.01 TopMetal2 line,    5.000 pass, 4.990 violation
          run 50.5
rules-5.2 a 5.00 line, a run of 50.0, a line in IND     not covered
rules-6.1 missing file                                  exit 2, "no layout file"
rules-6.2 GDS without the named top cell                exit 2, "has no top cell"
rules-6.3 garbled and cut-off GDS                       exit 2, "cannot read"
rules-6.4 map without pSD.drawing or Metal3.drawing     exit 2, "has no layer"
rules-6.5 call without the top cell                     exit 2, usage
rules-7.1 both mirrors through both scripts             exit 0, figures printed
========= ============================================= ====================================
