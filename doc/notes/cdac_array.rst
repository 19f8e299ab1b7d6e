======================
Capacitor array layout
======================

1 Design
--------

The leaf cell ``cdac_array`` holds the unit capacitors of both CDAC sides. It
is drawn by ``layout/cdac_array.py`` with klayout.db, which takes the group
sizes (``ARRAY``) and the Cx count (``CX_UNITS``) from the CDAC generator
``scripts/cdac_netlist.py`` and stops if a drawn count or a group's centroid
differs from them. Every unit is a cap_mim_m3_1 of 1 um by 1 um. The P side
lies left of the macro's vertical axis and the M side is its mirror image on
the right. Both top plates leave at the bottom edge next to the axis, toward
the comparator below.

Each side is a grid of 41 slot columns by 59 rows. The unit pitch is 1.84 um
along a row (capm 1.0 um wide and 0.84 um apart) and 2.48 um between rows
(0.14 um of met3 around each capm and 1.2 um between the met3 of two rows). A
row is a met3 strip. Six columns (1, 10, 19, 21, 30 and 39) are empty in
every row and carry no met4, and they split a row into end slots (columns 0
and 40), four cells of eight slots (L1, L2, R1, R2) and the centre column
(20).

A ring of dummy units surrounds each side. It is a full dummy row below and
above, on its own VSS strip, and one dummy at each end of every row, on the
row's VSS strip. Every dummy has both plates on VSS. The cell is 189.96 um
by 151.08 um (28,699 um2, or 0.0287 mm2, with dummies, buses and rails).

2 Arrangement
-------------

Every group of more than one unit is split into parts in rows r and 58 - r,
placed point-symmetrically about the centre of its side (row 29, column 20),
so each half capacitor's centroid lies at that centre. C0A sits at the centre
itself, C1A and C1B one row below and above it, and C0B four rows below. Row
0 and row 58 hold Cx only. The table gives the P side, rows counted from the
bottom. The M side has the same rows, mirrored about the axis.

=========  ===========  =======================  ======================  ========
Group      Units        Rows                     Place in the row        Segments
=========  ===========  =======================  ======================  ========
CBOOST A   256          6 10 14 18 40 44 48 52   L1 L2 R1 R2             32
CBOOST B   256          4 8 12 16 42 46 50 54    L1 L2 R1 R2             32
C8A        128          22 26 32 36              L1 L2 R1 R2             16
C8B        128          20 24 34 38              L1 L2 R1 R2             16
C7A        64           28 30                    L1 L2 R1 R2             8
C7B        64           27 31                    L1 L2 R1 R2             8
C6A        32           23 35                    L1 L2 (row 35 R1 R2)    4
C6B        32           15 43                    L1 L2 (row 43 R1 R2)    4
C5A        16           19 39                    L1 (row 39 R2)          2
C5B        16           19 39                    L2 (row 39 R1)          2
C4A        8            12 14 16 18 40 42 44 46  centre column           8
C4B        8            4 6 8 10 48 50 52 54     centre column           8
C3A        4            22 24 34 36              centre column           4
C3B        4            20 21 37 38              centre column           4
C2A        2            27 31                    centre column           2
C2B        2            26 32                    centre column           2
C1A, C1B   1 each       28, 30                   centre column           1 each
C0A, C0B   1 each       29, 25                   centre column           1 each
Cx         1015         every row                all other slots         n/a
=========  ===========  =======================  ======================  ========

Cx takes the row ends, the 25 rows that hold no capacitor cell and the cells
left free in the C6 and C5 rows. A row whose cells hold one capacitor carries a
centre-column unit of another group, because a lone Cx unit between two
bottom plates would have no path to VSS. The grid has room for 1041 Cx units
a side, so 26 slots in the all-Cx rows are left empty in mirrored pairs. The
VSS strip runs on under each empty slot, so the met4 above it couples to VSS
only.

3 Wiring
--------

3.1 Top plates
~~~~~~~~~~~~~~

Each unit has one via3 at the centre of its capm. A met4 column 0.8 um wide
runs over every slot column except the six empty ones, so a column crosses a
row only over a unit (or over the VSS strip of an empty slot). Every unit
therefore sees the same met4 over the 0.14 um met3 border above and below its
capm. A met4 bar joins the columns in the 1.2 um gap between the bottom
dummy row and row 0, where it couples only to VSS strips. The top plate
leaves the bar at column 40 and crosses the bottom dummy row, which has no
dummy in that slot, down to the bottom edge. A met4 strip on VSS lies over the
VSS rail on the axis between the two top plates.

3.2 Bottom plates
~~~~~~~~~~~~~~~~~

A bottom-plate strip stops at every empty column, so every segment of a
capacitor is a cell of eight units or a single centre-column unit. Its met3
reaches 0.6 um beyond both end units (0.4 um at the far end of a single
unit), and the via2 of the segment lies in the reach at its outer end. A row
with exits has two met2 exit lines 0.28 um wide, at 0.175 um and 0.875 um above the
strip's lower edge. An exit runs under its own row toward the outer edge,
past the dummy and the outer VSS rail, to one vertical met3 bus per net
(0.4 um wide at a 0.7 um pitch). The segments of one net in one row share a
line. Three VSS met2 lines 0.14 um wide run beside the two exits, at least
0.14 um away, and join a via2 onto the row's VSS strip between column 40 and its end
dummy. The buses end at the bottom edge, where they are labelled.

VSS runs in met3. The row strips that reach the row ends join a rail outside
each outer dummy column and a shared rail on the axis. Every dummy top plate
is tied by a via3 outside its capm onto its own VSS strip.

3.3 Ports
~~~~~~~~~

Every port is labelled at y = 0.2 um on the bottom edge. The origin is the
cell's lower left corner, the axis lies at x = 94.98 um, and the M side ports
are the mirror images of the P side ports about it.

==========================  =====  ======  =================================
Port                        Layer  Width   x of the centre (um)
==========================  =====  ======  =================================
vdacp                       met4   0.8     91.54
vdacm                       met4   0.8     98.42
VSS                         met3   1.0     94.98 (rail on the axis)
p_boosta, p_boostb          met3   0.4     13.50, 12.80
p_c8a, p_c8b                met3   0.4     12.10, 11.40
p_c7a, p_c7b                met3   0.4     10.70, 10.00
p_c6a, p_c6b                met3   0.4     9.30, 8.60
p_c5a, p_c5b                met3   0.4     7.90, 7.20
p_c4a, p_c4b                met3   0.4     6.50, 5.80
p_c3a, p_c3b                met3   0.4     5.10, 4.40
p_c2a, p_c2b                met3   0.4     3.70, 3.00
p_c1a, p_c1b                met3   0.4     2.30, 1.60
p_c0a, p_c0b                met3   0.4     0.90, 0.20
m_boosta to m_c0b           met3   0.4     176.46 to 189.76, same order
==========================  =====  ======  =================================

The outer VSS rails (x = 14.50 um and 175.46 um) also reach the bottom edge.

4 Checks and extraction
-----------------------

The array has its own configuration, ``signoff/cdac_array.toml`` (kind
analog, the three corners of the ADC, capacitance-only extraction), whose
testbench and rows are described in the array testbench notes. The runs
below were made on the final layout while it was drawn, one after another on
the shared machine, and each figure comes from the extracted layout unless
marked otherwise.

===========================================================  ===============================================
Run                                                          Result
===========================================================  ===============================================
``make drc`` (both cells)                                    no violation in the KLayout deck or in Magic's
                                                             full rules, 3 s for the array, 7.5 s in all
``make lvs`` (both cells)                                    match, cdac_array.area_um2 = 28699, 2 s
``signoff run signoff/cdac_array.toml --only pex``           cdac_array.wiring_fF = 4619.3
``signoff extract signoff/cdac_array.toml cdac_array``       2.04 s wall, 2.59 s user, 0.19 s system
``signoff run signoff/cdac_array.toml --only faults``         the planted fault fails LVS, 5 s
===========================================================  ===============================================

The extracted netlist ``build/extracted/cdac_array.spice`` holds 4,484 kit
capacitor instances (4,078 active units and 406 dummies with both plates on
VSS) and 506 coupling capacitors. Magic keeps every unit as its own
instance.

The couplings were summed net by net from that netlist. Each top plate
couples 261.37 fF to its 20 bottom-plate nets, 313.95 fF to VSS (259 fF of it
over the Cx units' own borders) and 44.90 fF to the substrate, and 0.014 fF to
the other top plate. The coupling per unit of CBOOST, C8 and C7 together is
0.2553 fF, about a tenth of a unit, and scales every bit alike. The table
gives each net's departure from that figure times its unit count, the same
on both sides.

========  =============  ==========  ========  =============  ==========
Net       Coupling (fF)  Departure   Net       Coupling (fF)  Departure
========  =============  ==========  ========  =============  ==========
boosta    65.356         +0.0104     c4a       2.045          +0.0032
boostb    65.341         -0.0044     c4b       2.046          +0.0038
c8a       32.672         -0.0011     c3a       1.022          +0.0012
c8b       32.668         -0.0049     c3b       1.012          -0.0090
c7a       16.337         +0.0009     c2a       0.511          +0.0005
c7b       16.336         -0.0009     c2b       0.511          +0.0005
c6a       8.162          -0.0065     c1a       0.255          +0.0002
c6b       8.162          -0.0061     c1b       0.256          +0.0003
c5a       4.083          -0.0013     c0a       0.250          -0.0052
c5b       4.092          +0.0080     c0b       0.250          -0.0052
========  =============  ==========  ========  =============  ==========

The sum of the magnitudes of the departures below any bit is at most
0.059 fF (below CBOOST), which is 0.02 unit, against the plan's budget of
0.1 unit. This comes from one extraction at Magic's nominal values, whose
couplings stay fixed while the unit moves with the capacitor corner. The
array's own testbench judges the extracted ratios at the three corners
(array testbench notes, section 4.1), and gave at most 0.0074 unit of
coupling below a bit at ff_hot in the final CI run.

With the unit at 2.65 fF, the value the CDAC generator uses at tt, these
totals give an attenuation of 2974.97 / 6023.57 = 0.494 for the array alone
(hand calculation, no simulation), against 0.502 for the schematic array
alone. The comparator, the top-plate switches and the runs outside the array
lower both figures further.

5 Design failures
-----------------

Each failure below was met while drawing, with its cause and fix.

1. The first drawing ran each met2 exit alone under the strips of other
   groups. Its extraction gave every centre-column unit 0.05 fF to 0.12 fF
   more top-plate coupling than a unit inside a cell, and the departures below
   C8 added up to 2.7 fF, about one unit. The cause is Magic's fringe field
   from the edges of the met4 columns, which reaches 8 um sideways and is only
   partly held off by the met3 over the exit (about 14 aF for each column
   crossed). VSS met2 lines 0.14 um beside every exit removed that coupling
   in the extraction.
2. With the exits shielded, a lone unit in the centre column coupled 0.025 fF
   less than a unit inside a segment, and the C5 halves, whose segments were
   shorter than those of the larger groups, coupled less too. Every bottom
   plate now stops at every empty column, so all segments have the same two
   ends, and the far end of a lone unit was set from the extraction. A reach
   of 0.35 um gave -0.023 fF on the C4A net, 0.45 um gave +0.027 fF, and
   0.4 um gave +0.003 fF.
3. The two top plates coupled 1.75 fF to each other across the axis through
   the same fringe field. The met4 strip on VSS over the axis rail brought it
   to 0.014 fF.
4. That met4 strip was first drawn 0.235 um from the met4 ties of the inner
   dummies, which failed met4 spacing in both decks. It now overlaps the ties,
   which are on VSS as well.

6 Floorplan and the runs outside the array
------------------------------------------

The extraction covers the array's own wiring, so the estimated bottom-plate
loads of 0.1 fF a unit and the 25 fF top-plate load left the CDAC level. The
runs from the array's ports to the circuits around it are not drawn and keep
estimates in ``scripts/cdac_netlist.py``, sized from the floorplan below at
0.08 fF for each micrometre of run (a 100 um met4 run 1 um wide is about
8 fF).

=============================  ===========================================  ============  ========
Run                            Floorplan                                    Length        Estimate
=============================  ===========================================  ============  ========
Top plate (CWP, CWM)           comparator below the array on the axis,      about 70 um   6 fF
                               its inputs 20 um below vdacp and vdacm, the
                               four top-plate switches and VCMT beside it
Bottom plate (CB, 40 nets)     the pass devices and drivers of each side    about 50 um   4 fF
                               in a row below the array's outer corner,
                               under the twenty buses, each bus running
                               down and along that row to its driver
=============================  ===========================================  ============  ========

The gate wiring of the twenty pass devices (50 fF and 60 fF) keeps its
earlier estimate, because the row of pass devices did not move.

7 Planted fault
----------------

``tests/faults/cdac_array_strap.patch`` straps the C2A unit of row 27 onto
the C7B exit of that row on both sides. LVS then finds C7B with 65 units
and C2A with one. The fault is listed in the array's configuration with
``make layout`` as its build and fails lvs, which was checked in a copy of
the project and again with ``--only faults``.
