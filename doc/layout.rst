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
     - 51.60 x 62.72
     - 3,243.2
     - VREF, T, A, B, E1, VSS (Metal2)
   * - bukref_rsil_row
     - netlist/bukref_bandgap.spice
     - 9.60 x 31.08
     - 300.81
     - B, E2 (Metal2), VSS (Metal1)

Every port is a pin shape of the port's metal (layer/2 in the GDS) with its text label, so the LEF
step can take the pins from the cell.

2 npn array
===========

The array holds M = 54 tiles of 3 x 3 units in 6 x 9 tiles, each tile with Q2 at its centre and
Q1 around it, and one ring of dummy units. The leaf cells ``bukref_npn`` and ``bukref_dummy`` hold
the kit's npn13G2, read from the kit's GDS with ``gds readonly true``, and abut at the cell's pitch
of 6.7 x 7.11 um. Each unit's emitter reaches its Metal3 track through two Via1 cuts and two Via2
cuts, so one open cut does not lose the unit. The Metal3 tracks join Metal4 buses for E1 above and
E2 below the array through four Via3 cuts each, and two Metal2 straps over the outer dummy columns
join the substrate rails of every row to VSS.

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

5 rsil row
==========

R2 is one rsil strip of 23.484 um between a dummy at each end, drawn like the rppd array, with B
and E2 on Metal2 tracks to the left side and the VSS pin on the ring.

6 Wiring resistance
===================

The rsil row is extracted with wiring resistance (``parasitics = "rc"``). Its extraction puts
10.47 ohm between each pin of R2 and its strip, 21 ohm in series with the 170 ohm of R2 (12 %). By the resistances of Magic's extraction style, about 5 ohm at each end is
the three poly contacts of the head, which the kit's rsil model already holds in its contact term,
and about 4.5 ohm is the pair of Via1 cuts. The top cell's extraction will carry this into r0, and
the sizing does not yet hold wiring in series with R2.

The rppd array is extracted with capacitance only. With both arrays extracted with resistance, the
operating point of the stab bench at tt and 27 and 125 C did not finish in the bench's gmin
stepping within sign-off's time-out, while either array alone with resistance converged in 3 to
6 s (ngspice run once on the sign-off decks, outside CI). Extracted with resistance in a trial
sign-off run, the rppd array put 11.8 ohm (VREF), 13.7 ohm (B), 14.7 ohm (E1), 3.6 ohm (A) and
0.8 ohm (T) between the pins and the strips, at most 0.15 % of the resistor it feeds.
