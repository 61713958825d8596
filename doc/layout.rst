.. ==============================================================================
.. layout.rst               Layout of the bandgap's arrays
.. ==============================================================================

=========================
Layout of the arrays
=========================

Each array of the bandgap is a cell of its own, named after its subcircuit, and is tiled in Magic
by ``bin/bukref layout`` from leaf cells under ``layout/leaf/``. Every cell is signed off alone
(drc, lvs and pex) before the top cell ``bukref_bandgap`` places and wires them. Every figure
below comes from ``bin/bukref layout`` and ``signoff run signoff/bandgap.toml`` on this tree,
unless a section names another run.

1 Cells
=======

The cells built so far are listed below, with the area of each from the sign-off report.

.. list-table::
   :header-rows: 1

   * - Cell
     - Subcircuit of
     - Size (um)
     - Area (um2)
     - Ports
   * - bukref_qarray
     - netlist/bukref_qarray.spice
     - 194.30 x 148.20
     - 28,795
     - E1, E2 (Metal4), VSS (Metal2)
   * - bukref_rppd_array
     - netlist/bukref_bandgap.spice
     - 51.60 x 66.72
     - 3,449.9
     - VREF, T, A, B, E1, VSS (Metal2)
   * - bukref_rsil_row
     - netlist/bukref_bandgap.spice
     - 9.60 x 47.86
     - 462.91
     - B, E2 (Metal2), VSS (Metal1)
   * - bukref_opamp
     - netlist/bukref_bandgap.spice
     - 306.18 x 311.50
     - 95,892
     - VDD, VSS, INN, INP, OUT, PB (Metal3)
   * - bukref_startup
     - netlist/bukref_bandgap.spice
     - 36.36 x 28.82
     - 1,089.3
     - VDD, VSS, VREF, B, PB (Metal3)

Every port is a pin shape of the port's metal (layer/2 in the GDS) with its text label, so the LEF
step can take the pins from the cell. A port of a resistor cell may have more than one pin, one for
each tap (section 4).

2 npn array
===========

The array holds M = 54 tiles of 3 x 3 units in 6 x 9 tiles, each tile with Q2 at its centre and
Q1 around it, and one ring of dummy units. The leaf cells ``bukref_npn`` and ``bukref_dummy`` hold
the kit's npn13G2, read from the kit's GDS with ``gds readonly true``, and abut at the cell's pitch
of 6.7 x 7.11 um. Each unit's base-collector node reaches its Metal3 track through two Via1 cuts
and two Via2 cuts, so one open cut does not lose the unit. The Metal3 tracks join Metal4 buses for
E1 above and E2 below the array through four Via3 cuts each, and two Metal2 straps over the outer
dummy columns join the substrate rails of every row to VSS.

3 Resistor strips
=================

The leaf strips ``bukref_rppd_strip`` and ``bukref_rsil_strip`` were drawn once with the kit's
Magic device generator by ``layout/leaf/draw_strips.tcl``. Each is 1 um wide with a 2 um body,
single contact heads (``bar 0``) and no guard ring, flattened, centred on its body and given a
Metal1 strap 0.8 um wide that reaches 1 um past each end of the body. The 2 um body is the
sizing's shortest strip (``strip_minimum``).

The tiler makes one strip cell for each type and length, named after both (for example
``bukref_rppd_44p112``), by stretching the leaf's body from its middle, and checks the stretched
body against the length. Every strip of one resistor is therefore the same cell, and Ra and Rb use
the same cell. The strips keep the lengths that the sizing chose for each resistor, and are not
rounded to one length per type. R1 and R2 are single strips, so a common length would move r0,
and with it the virtual TC, by the rounding of either, and VREF moves by 2I, 11 mV per kohm of
Rs, so Rs rounded by half of an 11 kohm strip would move it by about 60 mV.

Magic writes rppd without EXTBlock (111/0), and without that layer neither the kit's decks nor
Magic's own GDS reader find the resistor. ``layout/extblock.py`` adds it after Magic, over the pSD
of each cell that holds an rppd body, as the kit's PCell draws it.

4 rppd array
============

R1, Ra, Rb, Rs and Rp share one row of rppd strips at a pitch of 2 um, standing upright. The odd
strip of each resistor goes to the centre of the row, those with the fewest strips nearest, and the
remaining strips go in mirrored pairs, Ra and Rb next to the centre by turns and Rs and Rp spread
evenly over the rest. Pairs of strips are then swapped while a swap brings the centroids of Ra and
Rb closer, or else narrows the spread of all centroids, because a linear gradient cancels from
the ratio of two resistors that share a centroid. One dummy strip of the neighbouring strip's type
and length closes each end. The row is given below, left to right.

::

    D Rp Rp Rp Rs Rp Rp Ra Rb Rp Rb R1 Ra Rp Ra Rb Rp Rp Rp Rs Rp Rp Rp D

The tiler refuses a row in which a resistor's centroid lies more than one pitch from the row's
centre, or the centroids of Ra and Rb more than one pitch apart. R1, Ra and Rb share one centroid
half a pitch left of the centre, so the ratios that set the PTAT gain and the branch balance see
no linear gradient along the row. The offsets are given below.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Strips
     - Strip length (um)
     - Centroid offset (pitches)
   * - R1
     - 1
     - 39.343
     - -0.50
   * - Ra
     - 3
     - 44.112
     - -0.50
   * - Rb
     - 3
     - 44.112
     - -0.50
   * - Rs
     - 2
     - 49.117
     - 0
   * - Rp
     - 13
     - 47.270
     - +0.27
   * - Dummies
     - 2
     - 47.270
     - at both ends

Each resistor is turned so that every net shared by two resistors lands at the same end of the
row. The heads' straps run up or down to Metal2 tracks above and below the row, each joined through
two Via1 cuts, and the tracks are packed by the left-edge rule, four at each end. A port's track
runs out through the ring to the nearer side of the cell, where its pin is drawn. The dummies' heads
are strapped in Metal1 to the ring, and the VSS track joins the ring through two Via1 cuts. A ring
of p+ substrate ties 0.8 um wide, 1 um clear of the strips and tracks, closes the array.

A port can also leave by a tap, a Metal2 track of its own from the strap of one strip, which joins
that strap through two Via1 cuts of its own and carries its own pin of the port. A side tap runs to
the left or right side on the row after the end's other tracks. An edge tap runs on the row after
those, to a stub 1 um right of its strip, and the stub leaves straight through the ring, where its
pin ends on the cell's edge. The port's own track of an internal net stays inside the ring. The
taps of the two arrays are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Strip
     - Leaves
     - Use
   * - bukref_rppd_array
     - A/sense
     - R1, the A head
     - right side
     - the op-amp's inverting input, with no current on it
   * - bukref_rppd_array
     - VREF/sense
     - Rs, the VREF head
     - left side
     - the block's VREF pin, with no current on it
   * - bukref_rppd_array
     - B/join
     - Rb, the B head
     - through the ring
     - Rb's join to R2
   * - bukref_rppd_array
     - E1/join
     - R1, the E1 head
     - through the ring
     - the join from the npn array's E1 bus
   * - bukref_rsil_row
     - B/sense
     - R2, the B head
     - left side
     - the op-amp's non-inverting input and the start-up, with no current on it
   * - bukref_rsil_row
     - B/join
     - R2, the B head
     - through the ring
     - Rb's join from the rppd array
   * - bukref_rsil_row
     - E2/join
     - R2, the E2 head
     - through the ring
     - the join from the npn array's E2 bus

A, B and E1 are internal in the rppd array, and B and E2 in the rsil row, so each reaches the rest
of the block only by its taps. The VREF track of the rppd array leaves at the left side as the
op-amp's force line.

5 rsil row
==========

R2 is one rsil strip of 23.484 um between a dummy at each end, drawn like the rppd array. Its
first row lies 6.637 um past the end of R2, as the first row of the rppd array lies past the end of
R1, and its E2 end holds as many rows as the E1 end of the rppd array, so that R2's strap and the
E2 tap's stub have exactly the length of R1's strap and the E1 tap's stub
(``bukref::resistors::array_options``). Its VSS pin lies on the ring.

6 Wiring resistance
===================

The rsil row is extracted with wiring resistance (``parasitics = "rc"``). In the top cell the
op-amp senses A, B and the block's VREF pin at the heads of R1, R2 and Rs by taps that carry no
current, so what the sense shares with the body of each resistor is the head's three poly contacts
and the piece of its strap below the taps. The transfer resistance from each sense to the branch
current, solved once from the top cell's lumped netlist of ``bin/bukref views`` on this tree and on
the tree of issue 16 (outside CI, by a nodal solve of its wiring resistors), is given below with the
joins of Ra to R1 and of Rb to R2.

.. list-table::
   :header-rows: 1

   * - Path
     - Issue 16 (ohm)
     - This tree (ohm)
   * - B sense in series with R2
     - 35.30
     - 6.02
   * - A sense in series with R1
     - 11.43
     - 5.88
   * - VREF pin in series with Rs
     - 65.50
     - 5.34
   * - Ra to R1 (A join)
     - 21.48
     - 21.48
   * - Rb to R2 (B join)
     - 65.45
     - 24.10

The A join runs inside the rppd array, and the B join leaves the two cells by their B/join taps
and runs between them on Metal2 2 um wide. Both hold two heads' contacts and two pairs of Via1
cuts, so the 2.6 ohm between them is Metal2 and strap, where the first top cell had 44 ohm.

The top cell is extracted with the resistance and capacitance of all its wiring, and every row is
judged on that extraction, with one change. Of its 10,854 wiring resistors, 10,143 lie in the VDD
and VSS meshes (tie rings, tie strips, dummies and rails), which carry at most about 50 uA, and in
ngspice they tripled the time of the tc bench (53 s against 19 s on one core at tt, with the
default solver). ``bin/bukref views`` therefore takes sign-off's extraction of the top cell
(``signoff extract`` on ``signoff/extract.toml``), joins the pieces of VDD and of VSS into one node
each, keeps the wiring of every other net, and names the result as the top cell's extracted
netlist in ``signoff/bandgap.toml``. At tt the joined supplies moved VREF at 27 C from 1.202613 to
1.202651 V, the box TC from 10.134 to 10.189 ppm/C and the model error from 3.364 to 3.409 mV
(tc bench run once on each netlist outside CI). ngspice's KLU solver was also tried, three times
faster again, but its operating point failed in 15 of the 141 tc, line and psrr runs of one
sign-off pass (4 tc, 7 line and 4 psrr runs), so the
default solver is kept.

Sign-off's extraction falls short of silicon in three ways that matter to this core, and
``bin/bukref views`` adds the smallest stand-in for each to the netlist that sign-off simulates,
after the supplies are joined.

.. list-table::
   :header-rows: 1

   * - What sign-off's extraction writes
     - Stand-in
   * - Every wiring resistor as a plain resistor (``Rw0 VREF VREF__label1xt38 75.9202``), where the
       kit models wiring as ``Rparasitic`` with a TC1 of 3.53e-3 and a process factor of 1.0 at
       every RES corner. Sign-off's pex check refuses ``Rparasitic`` in the extracted netlist.
     - ``tc1=3.53e-3`` on every wiring resistor (680 on this tree).
   * - No resistance on a wire that touches an npn13G2 (``X232 e1 e1 VSS VSS npn13g2 nx=1``), so
       E1, E2, the core's return and the op-amp's bias net NQ are bare nodes.
     - The estimate of ``layout/npn_paths.py`` from the GDS, inserted where those wires run: a join
       and a head in series with R1, R2 and the bias strip, and the return between the core units'
       emitters and VSS.
   * - R1, R2 and the bias strip without ``postsim=1`` (``X121 e1 a__a_1859_4674t0 ... rppd
       l=39.34u w=1u``), so the kit model keeps the contacts of both heads while the contacts at
       their far end are extracted too.
     - ``postsim=1`` on those three, and the contacts of the npn end from the estimate.

The estimator reads the top cell's GDS with KLayout, takes the nets of Metal1 to Metal5 and Via1 to
Via4 with the sheet and cut resistances of the kit's Magic extraction style (Metal1 0.110, Metal2
to Metal5 0.088 ohm/sq, 9 ohm a via cut, 15 ohm a poly contact), and solves each path with
KLayout's resistance extractor and a nodal solve. A join runs from the base and collector Metal1
of every unit on its net, joined as one terminal, to the Metal1 over the resistor head's
contacts, and the head is those contacts in parallel. The return runs from the emitter Metal1 over
the emitter window of every core unit to the top cell's VSS pin. The estimator fails on a missing
or garbled GDS, a terminal it cannot find, terminals that touch or are not joined, and a return
above 5 ohm. Its figures on the GDS of issue 16 and of this tree are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Issue 16 (ohm)
     - This tree (ohm)
   * - E1 join, npn array to R1
     - 20.968
     - 18.936
   * - E2 join, npn array to R2
     - 17.972
     - 20.106
   * - Head of R1, R2 or the bias strip
     - 5.000
     - 5.000
   * - NQ join, bias npn to its strip
     - 53.031
     - 53.031
   * - Core return, emitters to the VSS pin
     - 27.165
     - 1.863

The E1 and E2 joins are drawn alike from the bus ends to the heads (section 12), so the 1.17 ohm
between them lies inside the npn array, where 432 Q1 units reach the E1 bus through 27 columns and
54 Q2 units the E2 bus through 9. The NQ join is mostly a Metal3 trunk of the op-amp 0.5 um wide
and 145 um long.

The rppd array alone is extracted with capacitance only. With both arrays extracted with resistance, the
operating point of the stab bench at tt and 27 and 125 C did not finish in the bench's gmin
stepping within sign-off's time-out, while either array alone with resistance converged in 3 to
6 s (ngspice run once on the sign-off decks, outside CI). Extracted with resistance in a trial
sign-off run, the rppd array put 11.8 ohm (VREF), 13.7 ohm (B), 14.7 ohm (E1), 3.6 ohm (A) and
0.8 ohm (T) between the pins and the strips, at most 0.15 % of the resistor it feeds.

7 MOS units, rings and the MIM capacitor
========================================

The leaf cells ``bukref_sg13_hv_pmos_unit``, ``bukref_sg13_hv_nmos_unit``, ``bukref_ptap_ring``,
``bukref_ntap_ring`` and ``bukref_cmim_unit`` were drawn once by ``layout/leaf/draw_units.tcl``.
Each MOS unit comes from the kit's Magic generator at the smallest thick-oxide size (0.3 um wide,
0.45 um long), with one gate contact on top and no vias, flattened and centred on its gate. A
0.3 um Metal1 strap runs down from the drain and from the source and one runs up from the gate. The
rings are 0.8 um bands of thick-oxide tie diffusion with contacts and Metal1, the n-well ring in
an n-well 0.7 um wider on every side. The MIM leaf is the generator's cap_cmim at 2 x 2 um without
a guard ring. As with the resistor strips, the tiler stretches each leaf from its middle to the
unit's gate width and length, the ring's inner size or the capacitor's side, and checks the
stretched gate and capacitor against the size asked. No lv device is drawn, because the block has
none.

8 MOS groups
============

The devices of the op-amp and the start-up fall into groups of one model, finger width and length,
each a cell of its own. A group is a map of single-finger units in rows. Each row has a channel of
Metal2 tracks above it for the gates and one below it for the drains and sources, each strap
meeting its net's track through two Via1 cuts stacked along the strap, on a Metal2 pad, and a net
that both halves of a pair share takes one track in each channel. Every track runs out to the
group's right side,
where its pin is drawn. A tie strip of the group's tie diffusion and Metal1 runs across the group
between every two rows and meets the ring at both ends, and a tie ring closes the group: an n-well
tie ring to VDD around every PMOS group, over one n-well, and a substrate-tie ring to VSS around
every NMOS group. A group that holds more than one unit has a dummy unit at each end of every row,
with all its terminals on the body. The groups of this tree are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Unit W x L (um)
     - Rows
     - Units, dummies
     - Devices
   * - bukref_opamp_MP1MP2
     - 9.20 x 4
     - 6
     - 32, 28
     - MP1, MP2
   * - bukref_opamp_MN1MN2
     - 4.60 x 32
     - 4
     - 8, 16
     - MN1, MN2
   * - bukref_opamp_MM1MM2
     - 9.19 x 16
     - 4
     - 8, 16
     - MM1, MM2
   * - bukref_opamp_pmos_4p120_4p000
     - 4.12 x 4
     - 4
     - 48, 8
     - MPA, MPB, MBS, MPN, MPCN, MPT, ML
   * - bukref_opamp_nmos_4p670_4p000
     - 4.67 x 4
     - 1
     - 4, 2
     - MNA, MNR, MC1, MC2
   * - bukref_opamp_nmos_4p600_32p000
     - 4.60 x 32
     - 1
     - 4, 2
     - MNB, MNCP
   * - bukref_opamp_pmos_5p500_4p000
     - 5.50 x 4
     - 1
     - 4, 2
     - MPC1, MPC2
   * - bukref_opamp_nmos_7p690_2p000
     - 7.69 x 2
     - 1
     - 3, 2
     - MD
   * - four single units
     - 0.30 x 100, 1 x 10, 0.87 x 16, 2.48 x 16
     - 1
     - 1, 0
     - MBD, MBI, MNCN, MPCP
   * - bukref_startup groups
     - 4.12 x 4, 6.37 x 4, 0.50 x 10
     - 1
     - 1, 0 each
     - MSU, MSN, MSI

In every single-row group the ring is the only tie of its devices, and no tie of another group lies
within its n-well. The guard-ring fault below leaves out such a ring. In the groups of more than one
row, the tie strips between the rows are ties too.

9 Matched pairs in common centroid
==================================

The input pair MP1 and MP2, the NMOS sinks MN1 and MN2 and the top mirror MM1 and MM2 are each
drawn in two-dimensional common centroid from 16, 4 and 4 units per device (the op-amp step rounds
their finger counts up to whole groups of four). Each pair of rows reads ABBA repeated over BAAB
repeated, and a ring of dummy units surrounds the array. The input pair's map is given below, top
row first, with A for MP1 and B for MP2.

::

    DDDDDDDDDD
    DBAABBAABD
    DABBAABBAD
    DBAABBAABD
    DABBAABBAD
    DDDDDDDDDD

The tiler refuses a map whose two halves differ in centroid (``bukref::pairs::check_map``), so
the centroids of the halves are equal in x and y. The channel order of each pair's own nets swaps
from one row to the next, so that the straps and tracks of the two halves add up to the same
length on Metal1 and on Metal2, and the tiler refuses a group whose halves differ by more than
1e-6 um on either layer. The joins from the group's pins to the cell's trunks differ between the
halves by the pitch of the trunks.

10 Op-amp and start-up cells
============================

A block cell stands its groups, the bias npn (one unit at the centre of eight, drawn by the npn
tiler with its dummy ring), the resistor strips of the bias and the zero (one row, drawn by the
resistor tiler with every pin on its right side) and the Miller capacitor in two columns, the
tallest first, each to the column that keeps the cell's box least, the lower column on a tie. A
bundle of Metal3 trunks, one a net, runs between the columns, and the right column is mirrored so that its pins face the bundle. The left column's pins
join their trunks on their own layer, and the right column's rise to Metal4 to cross the bundle.
The nets that drop from Metal4 or above on the left take the leftmost trunks, so that the right
column's Metal4 never crosses them, and the tiler refuses a cell in which wiring of two nets above
Metal3 comes within 0.5 um. The ports are Metal3 pins at the top of their trunks.

11 Guard-ring fault
===================

The fault guard_ring leaves out the n-well tie ring of the op-amp's cascode PMOS group (MPC1 and
MPC2, one row of four units and two dummies). On a patched copy, run once outside CI with
``bin/bukref layout`` and ``signoff run signoff/bandgap.toml --only lvs,drc``, lvs of bukref_opamp
failed with a floating well holding the bodies of two PMOS devices, and drc failed LU.a. The
project's own LU.b script measures N+ outside an n-well and so does not see this deletion.


12 Top cell
===========

The top cell ``bukref_bandgap`` places and wires the five cells (``tcl/bukref/top.tcl``). Its plan
is worked out from the boxes that Magic gives for the cells and the pins that their tilers return,
and a second Magic run paints it over the five cells read back read-only from their own GDS, so
the sub-cells of the top cell are exactly the ones that sign-off checks alone. The cell is
309.15 x 495.77 um, 153,267 um2 in the sign-off report. The placement is given below, read back
from the GDS of ``bin/bukref layout`` on this tree with KLayout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lower left (um)
     - Orientation
   * - bukref_opamp
     - (-0.70, -0.70)
     - as drawn
   * - bukref_startup
     - (-0.84, 341.00)
     - upside down
   * - bukref_qarray
     - (41.72, 343.80)
     - as drawn
   * - bukref_rsil_row
     - (256.62, 346.77)
     - as drawn
   * - bukref_rppd_array
     - (242.12, 422.25)
     - upside down

The op-amp stands at the bottom with its ports at the top of its trunks. Above it a channel of
Metal4 tracks, one a net, joins the ports of all cells, and each port meets its track through a
Metal3 riser and two Via3 cuts. The tracks lie, bottom up, in the order VDD, VSS, the core's VSS
return, PB, the op-amp's output, VREF, A and B. VDD runs only from the left edge to the op-amp's
VDD port, which lies left of the op-amp's inputs, so no riser of A or B passes under it, and the
plan is refused if any wire of A, B, T, E1 or E2 lies under a VDD wire
(``bukref::top::check_plan``). Inside the op-amp and the start-up, the cells' own trunks of A and B
run near their VDD and VREF wiring, which the plan's check does not see (bukref design review,
section 5, finding 23).

The start-up stands above the channel at the left, turned upside down so that its ports face the
channel. The core stands beside it inside one substrate-tie ring to VSS. The npn array is at the
left of the core, with the rppd array, turned upside down, hanging from the E1 bus at the top and
the rsil row standing on the E2 bus at the bottom. The core is wired as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
   * - E1, E2
     - Each bus is carried on by the same reach past its end to a stack of two Via3 and two Via2
       cuts, and a Metal2 stub runs from the stack to the cell's E1/join or E2/join pin, 1 um past
       the bus, below it for E1 and above it for E2. The plan is refused unless the E2 join is the
       E1 join mirrored about its bus to 0.1 nm.
   * - A
     - The A/sense tap of the rppd array to its own column down to the A track.
   * - B
     - The B/sense tap of the rsil row to its own column between the npn array and the rsil row,
       down to the B track, which the op-amp's non-inverting input and the start-up also reach.
       Rb's join runs from the rppd array's B/join pin to the rsil row's B/join pin on Metal2
       2 um wide and reaches no track.
   * - VREF
     - The VREF/sense tap of the rppd array to its own column down to the VREF track, which alone
       reaches the block's VREF pin. The rppd array's VREF track is the force line, down a column
       of its own to the output track, which the op-amp's output and the start-up's gate also
       reach.
   * - Core return
     - A Metal3 strap 6 um wide over the npn array's left dummy column, joined to every unit row's
       Metal2 rail, which holds the emitters, by a Via2 array of its own, down through the ring to
       the core's VSS return track, with a Via3 array at the track. That track meets the VSS track
       only at the VSS pin, which spans both.
   * - VSS
     - The ring to the VSS track by a stack of two Via1 and two Via2 cuts at the ring's corner. The
       rppd array's VSS pin, which returns Rp, meets the ring. The rsil row's VSS pin meets the npn
       array's right strap.

Every via of the top cell's own wiring has two cuts or more. Only VDD, VREF and VSS are labelled in
the top cell, as Metal4 pin shapes at its left edge. The op-amp's bias npn array labels its nets NQ
and NA, so that no label of any cell names a net of the block other than its own.
