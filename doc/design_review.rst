.. ==============================================================================
.. design_review.rst        Plan review findings and the tests covering them
.. ==============================================================================

====================
bukref design review
====================

The plan of the first release was examined against its requirements before any design work, as
"Design review of the first-release plan" records. Each of its eleven findings changed the plan, and
each is tied here to the test or sign-off run that catches it. The two findings of the review of
the changed plan are tied in section 3, the five of the review of the third change in
section 4, the seven of the review of the top cell in section 5, the six of the review of the core
wiring change in section 6, and the six of the layout reading of the core in section 7. Section
numbers in the tables refer to "bukref architecture".

The project has built the repository, CI around the ``signoff`` command, the kit runs and fits,
the theory code with its reproduction tests, the sizing, the npn array (leaf cells, the tiler in
Magic and the tiler tests), and the block at transistor level with its tc, line, startup,
release, psrr and stab benches. The drc, lvs and pex checks of the npn array pass in sign-off.
Figures of rows below are those that ``signoff run signoff/bandgap.toml`` measured on the
schematic on the tree of this text, as ``doc/sizing.rst`` sections 11 and 12 list them. Every
other test and run below comes with a later part.

1 Findings of the first review
==============================

The table below gives each finding with its fix in the plan and the test or run that covers it. A
pending test or run comes with the part named, and its row stands in signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and its state
   * - 1
     - The core current in Rs was left out, so 3 uA in Rp gave VREF near 1.86 V.
     - high
     - Full VREF expression in the sizing, Rp current of about 5 uA in the budget (section 2.2).
     - The sizing checks its model against an ngspice run of the sized core with an ideal op-amp
       and stops above 1 mV (0.020 mV in the run of ``bin/bukref size``). Row idd_3v3 is met on the
       schematic, worst 47.0 uA at fast and 125 C, and waits for the extracted layout.
   * - 2
     - The kit npn13G2 is not an ideal Meijer device, and one eta for all currents stops the fit.
     - high
     - Fits per current density, n(T) from an 8:1 pair, dVBE curvature (sections 3.2 and 2.5).
     - Fits at every current of the grid and every HBT corner stop the tool above 100 uV, and
       ``make test`` runs them. The largest residual is 45 uV (dVBE at 20 uA, hbt wcs, in
       kit/sg13g2.tcl). Row prediction (at most 3 mV) is met on the schematic with 0.16 mV at tt,
       and waits for the extracted layout.
   * - 3
     - Steps read files that later steps write, and CI made two sign-off passes.
     - high
     - No step reads a later one, one sign-off pass in CI (section 1).
     - ``.ci/run`` on a clean clone runs the steps once, in order. The Makefile follows the step
       order. The kit runs, fits, sizing, netlist, layout and sign-off steps exist today. The views
       and the datasheet come later.
   * - 4
     - A flipped sign of beta2 could not fail either reproduction case.
     - high
     - Reproduction cases through equations (41) and (44) (section 4).
     - Reproduction tests repro-41-rhigh and repro-41-rsil, and the [[fault]] entry beta2_sign,
       which ``signoff run`` catches on every pass.
   * - 5
     - The mismatch TC row fails at M = 16.
     - high
     - Full sensitivity, M chosen for the bow plus 3.2 sigma at most 40 ppm/C (section 2.6).
     - The sizing picks the least M whose predicted bow plus 3.2 sigma of TC is at most
       40 ppm/C (M = 54, 38.9 ppm/C, in the run of ``bin/bukref size``). Rows tc_box_mc (worst
       31.2 ppm/C) and vref_sigma (7.85 mV) are met on the schematic over 40 samples, and wait for
       the extracted layout.
   * - 6
     - Swapped R1 and R2 types left vref_27c passing.
     - high
     - Swap planted in the netlist writer and the tiler with the drawn geometry kept (section 4).
     - The patch tests/faults/swapped_types.patch to the netlist writer and the [[fault]] entries
       swapped_types_vref and swapped_types_tc. Sign-off catches both on the schematic: VREF goes
       to 1.524 to 1.556 V and the box TC to 1374 to 1426 ppm/C. The tiler's half comes with the
       resistor strips.
   * - 7
     - A deleted ring around the npn array was not caught.
     - high
     - Deletion planted on a ring that is the only tie of its devices (section 4).
     - The own LU.b script (``checks/lu_b.py``) runs in ``make test`` on every built cell, and
       its tests (``tests/rules.test``) hold a bare kit npn13G2 that passes with 0 violations and
       N+ areas 20.000 um (passes) and 20.005 um (fails) from a tie. It reports 0 violations on
       bukref_qarray, bukref_rppd_array, bukref_rsil_row, bukref_opamp and bukref_startup. The
       [[fault]] entry guard_ring leaves out the n-well tie ring of the op-amp's cascode PMOS
       group, its only tie, and fails lvs of bukref_opamp through the floating well. The own LU.b
       script does not see that deletion, because it measures N+ outside an n-well.
   * - 8
     - sigma(VREF) came to about 10.5 mV at M = 16.
     - medium
     - Load mirror and resistor ratios budgeted with the full gain (section 2.6).
     - The sizing predicts sigma(VREF) with the offset gain 1/beta and the resistor ratios
       (8.50 mV in the run of ``bin/bukref size``). Row vref_sigma is met on the schematic with
       7.85 mV over 40 samples, and waits for the extracted layout.
   * - 9
     - Offset drift of a fixed output stage cost about 7 ppm/C.
     - medium
     - Tail and output-stage currents track the core current (section 2.3).
     - Rows tc_box_typ and tc_box_stretch, both met on the schematic with 3.63 ppm/C at tt. The
       tail and the output-stage load follow a PTAT bias of their own, and the folded-cascode first
       stage holds the systematic offset at or below 0.05 mV at every corner and temperature of
       the op-amp bench.
   * - 10
     - The loop factor was overstated about 3.4 times.
     - medium
     - Loop factor from VT/I of the group, gain and crossover set from it (sections 2.1 and 2.3).
     - Row line_reg is met on the schematic, worst 0.54 mV at fast and -40 C, with an open-loop
       gain of 99 to 116 dB in the op-amp bench. Row psrr_1k is met on the schematic with
       52.8 dB at fast and 27 C, and psrr_1k_mc with 61.6 dB. The loop crosses 0 dB at 38 to
       66 kHz, and its gain at 1 kHz is 32.0 to 36.5 dB in the stab bench.
   * - 11
     - Nothing held sg13_lv_nmos to its 1.32 V rating.
     - medium
     - The start-up bench prints lv_vmax (section 2.3).
     - Row lv_mos, startup.lv_vmax at most 1.32 V at -40, 27 and 125 C. The startup bench
       records every terminal pair of every sg13_lv_nmos that the netlist holds, and this
       netlist holds none, so lv_vmax is 0 V and the post script says so. A netlist test with an
       lv NMOS checks that its six pairs are recorded.

The [[fault]] entries of findings 4 and 6 are in the sign-off configuration. The tiler's half of
finding 6 comes with the resistor strips. Note that the npn array cannot carry the fault of
finding 7. Its kit cell has its own substrate ring, and the array's leaf cells tie that ring to VSS
with a substrate contact. The planted deletion therefore belongs to the ring of an op-amp group,
which comes with the guard rings and the own LU.b script.

2 Second review of the plan
===========================

A second reading of the plan and the specification found the two cases below. Both are entered
because they hold for the plan as written. Section 2.4 gives what the benches that now cover them
showed.

2.1 Case A, a reference that never starts
-----------------------------------------

If VREF stays near 0 V after the supply ramp, t_settle_us is near 0 and npn_vmax and lv_vmax are
low, so every start-up row passes. An adverse op-amp offset of 3 sigma (about 1.8 mV with
Ra = 9 kohm) can hold the core off until I1 - I2 exceeds about 0.2 uA. A start-up circuit that
releases too early then lets the core fall back, and the start-up bench of the plan runs no mismatch.
The startup bench prints vref_final, the value of VREF at the end of the run, and two rows hold
it. The start-up circuit must release only once the core current difference is past the worst
case of the offset, which the release bench and its row startup_release test.

2.2 Case B, loop stability under load
-------------------------------------

No binding row covers the stability of the loop, and the plan states no capacitive load on VREF.
DC sweeps and an AC run at 1 kHz can look normal on an unstable loop. With 1 nF on VREF and a driver
of about 0.3 mS, the output pole sits near 48 kHz and the phase margin near 16 degrees.
The allowed load on VREF is now 0 to 100 pF, and the datasheet will print it. The row phase_margin
holds the phase margin at 45 degrees or more at both ends of that range, and the stab bench
measures it.

2.3 Added rows
--------------

The table below lists the rows that the two cases add to the project's sign-off configuration.

===============  ==================  ===============  ===========================================
Row              Figure              Limit            Conditions
===============  ==================  ===============  ===========================================
vref_final       startup.vref_final  1.17 to 1.23 V   -40, 27 and 125 C, every corner
vref_final_mc    startup.vref_final  1.17 to 1.23 V   each of the 40 mismatch samples
phase_margin     stab.pm_deg         at least 45 deg  VREF loaded by 0 and by 100 pF, at -40, 27
                                                      and 125 C, every corner
startup_release  release.vref_final  1.10 to 1.30 V   op-amp offset forced to -3 and +3 sigma, at
                                                      -40 and 125 C, every corner
===============  ==================  ===============  ===========================================

2.4 What the benches showed
---------------------------

The table below gives what each case showed when its bench was run, from ``signoff run
signoff/bandgap.toml`` on the tree of this text.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Case
     - Run
     - What it showed
   * - A
     - The startup bench at tt, slow and fast at -40, 27 and 125 C and over 40 samples, and the
       release bench, assembled from the block's subcircuits with the op-amp's offset forced to
       -3 and +3 times the sizing's 0.563 mV, at the three corners at -40 and 125 C.
     - Every run starts. vref_final is 1.1932 to 1.2092 V over the corners and 1.1881 to
       1.2156 V over the samples. With the offset forced it is 1.1710 to 1.2313 V, 22 mV either
       side of the unforced value, as 1/beta predicts, so the core start-up releases past the
       offset. VREF settles within 1 mV in 25.6 to 41.4 us.
   * - B
     - The stab bench, with Tian's probe between the op-amp's output and VREF, with 0 and 100 pF
       at the three corners and -40, 27 and 125 C. The ring-down of the whole block after a
       1 uA step into VREF at tt and 27 C, in ``tests/stab.test``.
     - The margin is 83.7 to 85.5 deg with no load and 66.4 to 73.0 deg with 100 pF, least at
       fast and -40 C. With 470 pF the probe gives 43.2 deg and the ring-down 44.1 deg. Runs
       outside CI gave 30.8 deg at 1 nF, against the review's estimate of 16 deg, and 22.1 deg
       at 2 nF. Both loads lie outside the datasheet's range.

3 Review of the changed plan
============================

The review of the changed plan in "Design review of the first-release plan" gave the two findings
below. The table gives what the run or test that covers each one showed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and what it showed
   * - 12
     - The offset gain is 1/beta, 13 to 20, not s (rho + 1/ln 8), so a 0.6 mV op-amp sigma gives
       8 to 12 mV on VREF.
     - high
     - beta from the network solve, confirmed by an offset step; op-amp sigma near 0.5 mV;
       systematic offset below 0.15 mV (sections 2.1, 2.3 and 2.6).
     - The sizing gives 1/beta = 13.08 from its network solve, and the 1 mV offset step of its
       ngspice check gives 13.04, 0.3 % apart against the 5 % gate (``bin/bukref size``, tests in
       size.test). The op-amp step sizes the input pair, sinks and top mirror for 0.38 mV at the
       input. On the schematic VB - VA has a sigma of 0.32 mV over the 40 samples, sigma(VREF) is
       7.85 mV (row vref_sigma), and row prediction is met with 0.16 mV. The op-amp bench gives a
       systematic offset of at most 0.05 mV (``make opamp``, doc/sizing.rst section 10).
   * - 13
     - A load that tracks I leaves the driver's current moving 1.7 times, which costs 7 to
       11 ppm/C, and the supply current at fast and 125 C is about 42 uA.
     - high
     - First stage of at least 66 dB or a replica-fed mirror; load set at the cold worst corner;
       supply current budgeted from it (sections 2.3 and 2.6).
     - The first stage is a folded cascode, and the op-amp's gain is 99 to 116 dB with a
       systematic offset of 0.004 to 0.05 mV over the three corners and -40, 27 and 125 C. The
       load is 4.269 times I, set at -40 C, hbt wcs and res bcs. Row tc_box_typ is met with
       3.63 ppm/C and tc_box_mc with 31.2 ppm/C. The supply current at fast and 125 C is
       47.0 uA (row idd_3v3), 6.3 uA above the sizing's 40.7 uA, because the bias, its start-up
       and the cascode gate diodes draw more than the 6 uA allowance.

The same review found two points sound that the benches of section 2.4 now measure. The
start-up release margin is shown by the release bench, where the block starts with the op-amp's
offset forced to 3 sigma either way at every corner, at -40 and 125 C. The output pole with
100 pF costs 14 to 18 deg of margin at the crossover of 38 to 63 kHz in the stab bench, which puts
it near 140 to 200 kHz, and the least margin with 100 pF is 66.4 deg.

4 Review of the third change
============================

The review of the third change in "Design review of the first-release plan" gave the five
findings below. The table gives each one with the test or run that covers it and its state. The
figures of the extracted block come from ``signoff run signoff/bandgap.toml`` on the tree of issue
16.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and its state
   * - 14
     - The op-amp's input offset moves with the supply (about 175 uV/V at fast and 3.6 V), and no
       budget bounded that slope. Held over the whole supply range it could take the line row
       past 2 mV.
     - medium
     - A budget row holds the supply slope of the input offset to at most 42 uV/V at
       1/beta = 13, from folded-cascode drain voltages that track each other (sections 2.3 and
       2.6).
     - Rows line_reg and psrr_1k at every corner. They are met on the extracted block, worst
       0.549 mV at fast and -40 C and 52.66 dB at fast and 27 C. The budget row is open. The op-amp
       bench runs each corner at one supply (3.3 V at tt, 2.7 V at slow, 3.6 V at fast), so it
       gives no slope yet. The offset at 2.7 and 3.6 V at every corner, and the slope against the
       budget, come with issue 18.
   * - 15
     - A Verilog-A VREF(T) taken from the sizing's prediction may miss the extraction by the
       prediction row's 3 mV, and so fail a 0.5 mV model check. A ripple shaped by the loop's
       first pole gives 32 to 38 dB at 1 kHz against the block's 52.8 dB.
     - high
     - The model is written after sign-off, fitted to the extracted tc and line sweeps at tt,
       with the ripple following the DC line slope up to the crossover, and checked at points it
       was not fitted to (section 3.6).
     - The model bench in CI, with VREF within 0.5 mV, supply current within 5 % and PSRR within
       3 dB of the extracted block. Open, because the Verilog-A view is not written yet. It comes
       with issue 20.
   * - 16
     - The rc extraction adds about 1,500 nodes to a netlist of 3,500 to 4,000, and the slowest
       tc sample already took 239 of its 300 s, so a sample 26 % slower times out and fails
       tc_box_mc. The fault entries add extracted copies of their own.
     - high
     - The CI budget counts the extraction and the fault copies, and a stall is removed at its
       source, never absorbed by a longer time-out (section 2.6).
     - ``.ci/run`` on a clean clone under ``taskset -c 0,1`` with the top cell extracted, and
       the slowest tc sample of that sign-off pass. Covered. With the supplies of the extracted
       top cell lumped (Layout of the arrays, section 6), the tc benches at maxord 1 and the stab
       bench at a gmin of 1e-10 S, the clean-clone ``.ci/run`` of commit 6766cbb under
       ``taskset -c 0,1`` gave ``make test took 1945 s`` (spec 1,176 s, faults 401 s for six
       entries), and its slowest tc run took 30 s (slow corner), its slowest sample 18 s, against
       the bench's 5 minutes. The same run of commit d43f27e took 1,927 s.
   * - 17
     - A sweep in 15 C steps outward from 27 C ends at 117 and -33 C, so the box TC reads 9 to
       16 % low.
     - medium
     - None needed. The plan's steps are read as at most 15 C, ending on the range.
     - The tc bench steps 14 C up and 13.4 C down and ends on 125 and -40 C (tests half-1 and
       half-2 in netlist.test). ``bukref measure tc`` refuses a half that ends short of its end
       (test input-short in measure.test, a hot half that ends at 118 C) or that does not run
       outward from 27 C (input-backward and input-swapped). Covered. The cold end is held by
       the same check but has no case of its own.
   * - 18
     - Holding r0 at 27 C is the wrong target. With a cell extracted with resistance, signoff
       replaces the head resistance, which carries the body's TC, by resistors without TC, so
       trimming R2 to keep r0 changes the slope of R1 - R2 by 0.065 ohm/K, 6.5 to 7.6 ppm/K of
       virtual TC and up to 3 ppm/C of box TC.
     - medium
     - The joins of R1 and R2 are drawn alike, and the sizing holds R1(T) - R2(T) with the drawn
       series resistance, fits its strips in the extracted form and states the silicon
       difference as a note (section 3.5).
     - Row prediction on the extracted block, and the sizing's printed virtual TC before and
       after. Open. Row prediction is missed on the extracted block with 3.41 mV at tt (0.17 mV
       on the schematic), and stands in signoff/pending. The extracted rsil row adds 21 ohm in
       series with the 170 ohm of R2, which the sizing does not hold yet. The top cell draws the
       joins of E1 to R1 and E2 to R2 alike. The sizing's change comes with issue 17.

5 Review of the top cell
========================

The top cell of issue 16 and its extraction (Layout of the arrays, sections 6 and 12) were examined
once by a helper with no part in them, given only the specification, the issue and those two
sections. The reviewer ran 45 operating points and 1 kHz AC analyses on copies of both extracted
netlists at tt, slow and fast and -40, 27 and 125 C, read the GDS with KLayout, and estimated from it
the resistance of paths that neither netlist holds. Those resistances were added to the netlist as
lumped resistors, so the effects below are estimates, not sign-off figures. No row or limit was
eased. The findings are given below with their state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 19
     - The core's VSS return is in no simulated netlist. Sign-off's extraction puts every
       npn13G2 terminal on the VSS port, because Magic extracts no resistance in the wires to an
       npn13G2. By an estimate from the GDS the return is about 27 ohm (50 ohm at the largest via resistance),
       and 1.91 ohm of it is VSS track that also carries the op-amp's 17 to 28 uA, because the
       core's tap lies between the VSS pin and the op-amp's VSS port. Lumped in, it raised VREF
       by 0.40 mV and the typical box TC by 2.5 ppm/C (4.6 ppm/C at 55 ohm), so tc_box_typ could
       pass in sign-off at 10.2 ppm/C and fail on silicon.
     - high
     - A VSS track of the core's own, joined to the op-amp's only at the pin, with via arrays of
       four or more cuts, and the return resistance held in the simulated netlist.
     - Fixed in issue 24 (section 7, finding 34). The core's own strap and track give 1.863 ohm
       by ``layout/npn_paths.py``, which the views step inserts between the core units' emitters
       and VSS. Row bukref:npn_wiring names the stand-in.
   * - 20
     - E1 and E2 carry no wiring resistance in either netlist, so the joins drawn alike in the
       top cell are not compared inside the cells. By an estimate from the GDS E1 has 18 to 27 ohm and E2
       about 18 ohm; each ohm moves VREF by -53 uV (E1) or +59 uV (E2).
     - medium
     - The same column pitch, cuts per unit of current and pin wiring on both paths, and both
       paths in the simulated netlist.
     - Fixed in issue 24 (section 7, finding 33). The E joins are drawn alike from the bus ends
       to the heads, and the estimate (E1 18.94, E2 20.11 ohm) is in the simulated netlist.
   * - 21
     - The rppd array keeps capacitance only, and 14.7 ohm of E1 wiring lies in the dVBE loop
       (-0.78 mV and -2.2 ppm/C at tt by estimate), its heads' contact wiring is in neither the
       model nor the netlist (+0.37 mV), and VREF's 11.8 ohm carries the core current (+0.19 mV).
     - medium
     - Resistance on E1 and VREF in the rppd array, or the trial run's values lumped in.
     - Fixed in issue 24. In the top cell's extraction E1 inside the rppd array is part of the
       estimated E1 join, the heads are counted once (section 7, finding 36), and VREF is sensed
       at the head of Rs, so its force line lies inside the loop. The rppd array alone keeps
       capacitance only, for the stab bench (Layout of the arrays, section 6).
   * - 22
     - Vias with one cut remain inside the cells on core and supply nets: the driver MD reaches
       VREF through one Via3, the Miller capacitor connects through one Via4, each ML strap has
       one Via3, and in the start-up B and VREF each have one cut. drc, lvs and pex see no open
       cut.
     - medium
     - Two cuts at every via of VDD, VSS, VREF, PB and the core nets in every cell.
     - Open. The top cell's own vias all have two cuts (31 pairs), and the matched pairs' straps
       two Via1 cuts (issue 16). The composer's stacks and the body ties keep one.
   * - 23
     - The layout rules on core nets hold only for the top cell's own wiring. Inside the op-amp
       the A and B trunks run under VDD and VREF straps and 1.9 um from the VDD trunk; in the
       start-up B passes under VDD Metal2. The coupling is a few fF, below -120 dB at 1 kHz, so
       no row fails.
     - low
     - The plan's check on the flattened layout, with the op-amp's trunks listed.
     - Open. Rows psrr_1k and psrr_1k_mc are met on the extracted block (52.66 and 61.04 dB).
   * - 24
     - Section 12 of Layout of the arrays gave the figures of an earlier build (334.47 x 499.00
       um).
     - low
     - The table regenerated from one named run.
     - Fixed: the section now gives the build of this tree, 309.15 x 493.13 um.
   * - 25
     - The prediction row misses its limit on the extracted block, and the B join has 65.5 ohm
       between the ladder's B pin and R2 against 21.5 ohm on A; shorting B's wiring lowered VREF
       by 1.7 mV.
     - low
     - Shorten the B join or size R2 with it.
     - Fixed in issue 24. The op-amp senses B at the head of R2, the B join is 24.10 ohm by a
       nodal solve outside CI, and row prediction is met with 1.23 mV at tt with the stand-ins.

The reviewer found sound that joining the pieces of VDD and VSS changes VREF by 34 to 39 uV, line
regulation by at most 1 uV, PSRR at 1 kHz by at most 0.02 dB and the supply current by 5 nA at tt;
that line regulation, PSRR, start-up and npn_junction are not at risk from the VSS return; and that
the top cell labels only VDD, VREF and VSS, its own vias all have two cuts, its E1 and E2 joins are
identical stacks and no wire of A, B, T, E1 or E2 lies under its VDD track.

6 Review of the core wiring change
==================================

The review of the core wiring change in "Design review of the first-release plan" gave the six
findings below. The figures of the extracted block come from ``signoff run signoff/bandgap.toml``
on the tree of issue 24, whose netlist holds the stand-ins of Layout of the arrays, section 6.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Test or run, and its state
   * - 26
     - The emitter 1:4 fault's copy might fail by a crash rather than by its figure.
     - none
     - None.
     - Fault emitter_1to4_vref in every sign-off pass. It is caught by spec:vref_27c with 1.017 to
       1.028 V on the tree of issue 24.
   * - 27
     - The sizing cannot read the heads and the E1 - E2 difference from the GDS, because no step
       reads a file that a later one writes.
     - high
     - The sizing computes them from the tiler's geometry rules, and the views step compares them
       with the estimate from the GDS (section 3.5).
     - Open, with issue 17. The estimate exists (``layout/npn_paths.py``); the sizing's own figures
       and the comparison do not.
   * - 28
     - With the sense at the heads, the B join (65.5 ohm) and the A join (21.5 ohm) lie in the top
       resistors' branches, and their difference unbalances the branch currents.
     - medium
     - The Ra and Rb joins are drawn alike (section 3.5).
     - Fixed. The B join leaves both cells by B/join taps and runs on Metal2 2 um wide, with the
       same two heads and two pairs of Via1 cuts as the A join. By a nodal solve of the extracted
       netlist outside CI, the joins are 21.48 (A) and 24.10 ohm (B). Test top-13.
   * - 29
     - The estimate of the npn paths could read 0 ohm for a bad input, so the stand-in would do
       nothing unseen.
     - medium
     - The estimator fails on each bad input and above 5 ohm of return, with tests in both orders
       and hand calculations (section 3.5).
     - Fixed. ``tests/npn_paths.test`` (31 cases) holds a hand case of each kind of figure within
       3 %, unequal E1 and E2 in both orders, the return at 4.95 and 5.05 ohm, and each refusal.
   * - 30
     - The stab and release benches hold the five cells without the top cell's wiring.
     - low
     - Stated in section 3.5, with an own row until they hold it.
     - Open. Row bukref:assembled_benches in signoff/pending.
   * - 31
     - Redrawing the sense points alone leaves 14.15 ppm/C at tt once the wiring carries the kit's
       TC, and 3 of 80 new-seed samples over 40 ppm/C.
     - high
     - The VREF pin senses the head of Rs, and the sizing models every resistor of the core with
       its branch's wiring and the kit's TC (sections 3.3 and 3.5).
     - Partly fixed. With the VREF sense line and the stand-ins, tc_box_typ is 7.83 ppm/C at tt
       and tc_box 28.32 ppm/C at slow. The sizing's model of the wiring comes with issue 17. The
       draw is in section 7, finding 37.

7 Layout reading of the core
============================

Issue 24 read the top cell of issue 16 (b9b668c) from its GDS and its extraction and gave the six
findings below. Each figure names its run. "Before" is the block of b9b668c and "after" the block
of issue 24, both in sign-off's extraction with the supplies joined. The stand-ins of Layout of the
arrays, section 6, are counted only where a figure says "with the stand-ins".

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - 32
     - The op-amp sensed B at Rb's end, so 35.3 ohm of wiring lay in series with the 170 ohm of R2,
       and the typical box TC went from 3.63 ppm/C on the schematic to 10.19 ppm/C extracted.
     - high
     - A, B and the VREF pin sense the heads of R1, R2 and Rs by taps of their own.
     - Fixed. By a nodal solve outside CI, 6.02 ohm of B's sense lies in series with R2, the head's
       contacts and strap (A 5.88, VREF 5.34 ohm). Tests taps-1, taps-4, row-3, top-12 and top-13.
       With the stand-ins, tc_box_typ is 7.83 ppm/C and prediction 1.23 mV at tt.
   * - 33
     - E1 and E2 carry no resistance in sign-off's extraction, and the estimate of b9b668c gave
       20.97 ohm on E1 and 17.97 ohm on E2.
     - medium
     - Both E joins leave their cells by taps through the rings, R2's strap and stub have the
       length of R1's, and the top cell's two joins are mirror images.
     - Fixed in the cells and the top cell. ``layout/npn_paths.py`` gives 18.94 ohm on E1 and
       20.11 ohm on E2, the 1.17 ohm between them inside the npn array. Tests taps-3, top-1 and
       top-14.
   * - 34
     - The core's return was about 27 ohm (27.17 by the estimator), shared with Rp's return and
       the op-amp's, and in no simulated netlist.
     - high
     - A Metal3 strap of the core's own over the npn array's left dummy column, via arrays on every
       rail, its own channel track joined to VSS only at the pin.
     - Fixed. The estimator gives 1.863 ohm and fails above 5 ohm; the views step inserts it
       between the core units' emitters and VSS. Test top-15.
   * - 35
     - Sign-off writes every wiring resistor without the kit's TC of 3.53e-3. With it on the
       extraction of b9b668c, tc_box_typ was 20.11 ppm/C, over its 15 ppm/C (tc bench at tt, slow
       and fast by ``signoff sim``, outside CI).
     - high
     - ``bin/bukref views`` gives every wiring resistor ``tc1=3.53e-3``.
     - Fixed as a stand-in, row bukref:wiring_tc. Tests pex-7 to pex-17. tc_box_typ is 7.83 ppm/C
       with the TC and 4.05 ppm/C without it (tc bench at tt by ``signoff sim`` on the same netlist
       without the TC, outside CI).
   * - 36
     - R1, R2 and the bias strip keep the kit model's contacts at both heads while the contacts at
       their far end are extracted too.
     - medium
     - ``postsim=1`` on the three, and the npn end's contacts from the estimate (5.000 ohm, three
       contacts; the kit's own figure is 4.5 ohm).
     - Fixed as a stand-in, row bukref:resistor_heads. Tests in ``tests/pex.test``.
   * - 37
     - ``signoff sim signoff/bandgap.toml tc --corner tt --samples 80 --seed 2`` on the extracted
       block of b9b668c gave 2 of 80 samples over 40 ppm/C: 20067 at 50.29 and 20003 at
       45.40 ppm/C.
     - high
     - None here. Issue 18 widens the margin.
     - Open, row bukref:tc_box_mc_draw. The same draw on the block of issue 24 with the stand-ins
       gave 2 of 80 over 40 ppm/C: 20067 at 48.33 and 20037 at 43.30 ppm/C, with a sigma of VREF
       of 7.02 mV.

