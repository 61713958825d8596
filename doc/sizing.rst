.. ==============================================================================
.. sizing.rst               Sized core of the bandgap
.. ==============================================================================

=====================
Sizing of the bandgap
=====================

The core is sized by ``bin/bukref size`` from ``spec/bandgap.tcl`` and the fitted kit
``kit/sg13g2.tcl``. Every figure below comes from that run, as written to
``build/size/bandgap.tcl``, with the resistor types rppd, rsil and rppd for R1, R2 and the top
resistors, unless a section names another run.

1 Model
=======

The sizing solves the loop VBE1 + I R1 = VBE2 + I R2 at each temperature from -40 to 125 C. VBE of
a unit comes from the Meijer fits at the two grid currents that bracket its emitter current, each
shifted by n(T) VT ln(i/IE). Every unit loses its collector-substrate leakage before its emitter,
and every resistor is built from the fitted body and contact heads of its type. VREF then follows
from VREF = s VBE2 + I [s (R2 + Rb) + 2 Rs].

For a desired virtual TC and a top resistance Rb, r0 follows from equation (41) of "Low cost
curvature correction of bandgap references for integrated sensors", R = R1 - R2 sets 5.5 uA in
each branch at 27 C, Rp carries 5 uA and Rs sets VREF to 1.200 V at 27 C. The first estimate zeroes
the curvature of VREF at 27 C and makes VREF equal at -40 and 125 C. From there the virtual TC and
Rb are moved together to the least typical box TC on the 5 C grid, with the leakage in the model.
Each step takes VREF at every grid temperature as linear in both, finds the least spread of that
linear sweep inside a trust region and is kept only where the spread of the model shrinks. The
virtual TC is held where R2 is still one strip of at least 2 um (``strip_minimum``), because R2
shrinks towards its contact heads as the virtual TC nears the 170 ppm/K of rppd. This is done for
every candidate M, and the hold binds only for M of 80 and above.

The model is checked against an ngspice run of the sized core with the kit's npn13G2 units and
resistor strips and an ideal op-amp. The largest difference in VREF is 0.020 mV, at -20 C, against
a limit of 1 mV, and the current that VREF sources differs by at most 0.003 %, against a limit of
1 %.

2 Chosen values
===============

The sizing chose M = 54, so the array holds 432 Q1 and 54 Q2 units in 6 x 9 tiles. The table below
lists the resistors at 27 C.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Type
     - Strips
     - Strip length (um)
     - Value (kohm)
   * - R1
     - rppd
     - 1
     - 39.343
     - 10.178
   * - R2
     - rsil
     - 1
     - 23.484
     - 0.170
   * - Ra, Rb
     - rppd
     - 3
     - 44.112
     - 34.209
   * - Rs
     - rppd
     - 2
     - 49.117
     - 25.378
   * - Rp
     - rppd
     - 13
     - 47.270
     - 158.790

The layout draws every resistor from strips of exactly these lengths, each stretched from one leaf
strip of its type, so no value is rounded to whole strips (Layout of the arrays, section 3).

The virtual TC is 120.2 ppm/K through equation (41), with r0 = 59.81. Taken from R1(T) - R2(T)
with the contact heads, it is 112.3 ppm/K. The first estimate was 35.7 ppm/K with a typical box TC
of 5.66 ppm/C, and the box optimum lowers that to 3.60 ppm/C. The optimum has four extremes of
equal height, VREF being lowest at -40 and 105 C and highest at 25 and 125 C.

3 Loop factor and offset gain
=============================

An op-amp input offset moves VREF by Vos/beta, where beta is the fall of VB - VA per volt on
VREF. The sizing takes beta from the small-signal network of the core at 27 C. Rs feeds T from
VREF, and Rp and both branches load T. Each branch divides T over its top resistor and the
resistor below it in series with the small-signal resistance of its npn group, 4.81 kohm for
either group, taken as the slope of the model's VBE with the group current. The shares of the two
branches are 0.305 and 0.127, the divider from VREF to T is 0.430, and so beta = 0.0764.

The offset step is simulated at 27 C with 0 and 1 mV on a second deck with the netlist of the
model check, which holds a source Vos in series with the op-amp's non-inverting input. The
operating point is started from the model's node voltages, because the ideal op-amp also holds a
state with VREF below zero. The sizing stops unless the simulated step is within 5 % of 1/beta
and the simulated VREF at 0 mV is within 1 mV of the model. The two figures are given below.

.. list-table::
   :header-rows: 1

   * - Offset gain
     - Value
   * - 1/beta, network solve
     - 13.08
   * - dVREF per 1 mV of offset, ngspice
     - 13.04 (0.3 % below)

4 Mismatch budget
=================

sigma(VREF) is the root sum of squares of the npn area mismatch, the resistor ratios and the
op-amp input sigma times 1/beta. The target of 8.5 mV (``vref_sigma``) less the npn share and the
resistor allowance of 1.5 mV (``resistor_sigma``) sets the op-amp input sigma, and the areas of the
input pair and the load mirror follow from it. The shares are given below.

.. list-table::
   :header-rows: 1

   * - Contribution
     - sigma on VREF
   * - npn areas, M = 54
     - 3.98 mV
   * - Resistor ratios, allowance
     - 1.50 mV
   * - Op-amp, 0.563 mV at the input times 13.08
     - 7.36 mV
   * - Total
     - 8.50 mV

Each device of the input pair (sg13_hv_pmos) and of the load mirror (sg13_hv_nmos) needs
240.9 um2, with overdrives of 0.15 and 0.25 V. The op-amp step of the same run (section 9) holds
the op-amp to the same input sigma with a fuller model, which raises these areas.

The Rp current sets the split of Rs and Rp, and with it the divider from VREF to T. Three values
were sized with the spec otherwise unchanged, 5.0 uA by ``bin/bukref size`` and the others by the
commands below, run before it.

::

    mkdir -p build/trade
    for current in 4.6 6.0; do
        sed "s/^set rp_current .*/set rp_current ${current}e-6/" spec/bandgap.tcl \
            > build/trade/rp_$current.tcl
        bin/bukref size --spec build/trade/rp_$current.tcl
        cp build/size/bandgap.tcl build/trade/rp_$current.result.tcl
    done

The results are given below.

.. list-table::
   :header-rows: 1

   * - Rp current
     - 1/beta
     - Op-amp input sigma
     - Area per device
     - Supply current, fast and 125 C
   * - 4.6 uA
     - 13.35
     - 0.551 mV
     - 250.7 um2
     - 39.7 uA
   * - 5.0 uA
     - 13.08
     - 0.563 mV
     - 240.9 um2
     - 40.7 uA
   * - 6.0 uA
     - 12.66
     - 0.581 mV
     - 225.7 um2
     - 43.2 uA

The sizing keeps 5 uA. Each further uA in Rp raises beta by only about 3 % and saves about 6 % of
the op-amp area, but it adds 2.5 uA to the supply current at the fast corner, because the output
stage must also source it at -40 C with its margin. A lower Rp current saves 1 uA of supply for
4 % more area and comes within 0.2 uA of the 4.4 uA below which no zero-TC sizing exists. The box
TC and M do not change with the Rp current.

5 Output stage and supply current
=================================

The output-stage load tracks I, and the core's demand 2I + Ip per I is largest at -40 C, where it
is 3.28 at hbt wcs with res bcs. With the margin of 1.3 the load is set to 4.269 times I
(``load_ratio``). At hbt bcs, res bcs and 125 C the branch current is 8.12 uA, so the load takes
34.7 uA there, and with 6.0 uA for the op-amp's first stage and bias (``opamp_current``) the
supply current is 40.7 uA (``idd_fast_hot``). The load feeds the core, so 2I + Ip is not added
again. The largest current that VREF sources at any corner pair and temperature is 21.2 uA, and
the output stage is sized for 1.3 times that, 27.6 uA (``output_current``).

6 Predictions
=============

The predicted figures are given below. sigma(TC) holds the npn area mismatch only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Limit
   * - Box TC, typical
     - 3.60 ppm/C
     - 15 ppm/C (stretch 5 ppm/C)
   * - Box TC, worst of the three sign-off corners
     - 24.39 ppm/C (hbt wcs with res wcs)
     - 40 ppm/C
   * - Box TC, worst of the nine corner pairs
     - 36.71 ppm/C (hbt wcs with res bcs)
     - 40 ppm/C
   * - sigma(VREF)
     - 8.50 mV (npn 3.98 mV, op-amp 7.36 mV, resistors 1.50 mV)
     - 12 mV
   * - sigma(TC), npn area mismatch
     - 11.04 ppm/C
     - none
   * - Box TC plus 3.2 sigma(TC)
     - 38.93 ppm/C
     - 40 ppm/C
   * - Supply current, hbt bcs, res bcs, 125 C
     - 40.7 uA
     - 50 uA

The box optimum is set at typical, and it costs TC at the corners. At the same M = 54 the first
estimate predicts 29.81 ppm/C at hbt wcs with res bcs, where the optimum predicts 36.71 ppm/C,
above the corner target of 32 ppm/C and within the 40 ppm/C limit.

7 Core current
==============

The leakage of the Q1 group grows with M and falls, relative to the unit current, with the core
current, while the supply current grows with the core current. Five core currents were sized, each
with its own M, by the commands below. Each run rewrites ``build/size/``, so ``bin/bukref size`` is
run last.

::

    mkdir -p build/trade
    for current in 4.5 5.0 6.5 7.0; do
        sed "s/^set core_current .*/set core_current ${current}e-6/" spec/bandgap.tcl \
            > build/trade/core_$current.tcl
        bin/bukref size --spec build/trade/core_$current.tcl
        cp build/size/bandgap.tcl build/trade/core_$current.result.tcl
    done
    bin/bukref size

The results are given below. The supply current is at hbt bcs, res bcs and 125 C.

.. list-table::
   :header-rows: 1

   * - Core current
     - M
     - Box TC, typical
     - sigma(TC)
     - Box TC plus 3.2 sigma(TC)
     - 1/beta
     - Area per op-amp device
     - Supply current
   * - 4.5 uA
     - 56
     - 4.63 ppm/C
     - 11.01 ppm/C
     - 39.87 ppm/C
     - 12.69
     - 226.2 um2
     - 36.6 uA
   * - 5.0 uA
     - 54
     - 3.98 ppm/C
     - 11.11 ppm/C
     - 39.53 ppm/C
     - 12.86
     - 233.4 um2
     - 38.6 uA
   * - 5.5 uA
     - 54
     - 3.60 ppm/C
     - 11.04 ppm/C
     - 38.93 ppm/C
     - 13.08
     - 240.9 um2
     - 40.7 uA
   * - 6.5 uA
     - 48
     - 2.68 ppm/C
     - 11.50 ppm/C
     - 39.47 ppm/C
     - 13.79
     - 274.3 um2
     - 44.8 uA
   * - 7.0 uA
     - 48
     - 2.49 ppm/C
     - 11.44 ppm/C
     - 39.10 ppm/C
     - 14.30
     - 294.0 um2
     - 46.8 uA

The sizing takes 5.5 uA. It leaves the most room under the 40 ppm/C of the mismatch row
(1.07 ppm/C) and the typical TC is 3.60 ppm/C, so the op-amp's offset drift, which this sizing
does not model, has 1.4 ppm/C of the 5 ppm/C stretch row. Its supply current is 0.7 uA above the
40 uA target and 9.3 uA inside the 50 uA limit. 5.0 uA meets the supply target with 38.6 uA, but
it leaves only 0.47 ppm/C under the mismatch row and 1.0 ppm/C for offset drift. The higher
currents need far more supply current and op-amp area for little more TC margin, because M only
falls to 48.

8 Leakage of the npn units
==========================

At 125 C each npn13G2 unit loses about 85 pA from its collector to the substrate (the
``leakage`` rows of ``kit/sg13g2.tcl``). With M = 54 and 7.3 uA in each branch at 125 C, a Q1 unit
carries 17 nA, so the Q1 group loses 0.5 % of its current while Q2 loses 0.06 %. This raises VREF
at the hot end, which the sizing models. A trial of the same sizing code at M = 54 with the leakage
set to 1e-30 A, run once outside the tool and repeated by no test, predicted a typical box TC of
0.45 ppm/C for the first estimate and 0.27 ppm/C at the box optimum, where the sizing with the
leakage predicts 5.66 and 3.60 ppm/C. The typical box TC is therefore set by the leakage, and it
grows with M, against the mismatch that falls with M. This is why the least M that meets the
mismatch budget is chosen.

9 Op-amp, bias and start-up
===========================

``bin/bukref size`` sizes the op-amp, its bias and the start-up after the core, from the MOS
tables of ``kit/sg13g2.tcl``, and writes them to ``build/size/opamp.tcl``. Every width comes from
the current density at typical and 27 C for the length and overdrive of the device's group.
Mirrors are fingers of one unit, so their ratios are whole numbers, and no finger is wider than
10 um. All MOS devices are thick-oxide, so sg13_lv_nmos is not used. The input pair, the sinks and
the top mirror will be laid out in common-centroid groups of four single-finger units (ABBA over
BAAB), so each of their finger counts is raised to a multiple of four. The finger width is then
the value on the 0.01 um grid nearest the same total width, and it is rounded up where the total
would fall below the area that the input sigma chose. MNB and MNCP keep the finger of the sinks
at half their count.

The op-amp is a folded cascode. Its PMOS input pair takes A at the gate of the device whose drain
feeds the diode side of the cascoded PMOS mirror, so A is the inverting input. NMOS sinks fold
the pair into NMOS cascodes, and the first stage drives an NMOS common-source driver whose PMOS
current-source load feeds VREF. A MIM capacitor with an rppd zero resistor compensates from the
first stage's output to VREF. The first stage's gain makes the driver's gate movement over
temperature negligible at the input, which is the first choice of review finding 13.

The bias is a PTAT current of its own, VT ln 8 over an rppd chain between a 1 and an 8 unit
npn13G2 pair held equal by an NMOS pair and a PMOS mirror. It tracks the core current I, and its
unit is I/8 at 27 C. It has its own start-up, a PMOS that injects into the NMOS gate until an
8-finger mirror of the bias lifts its gate over a weak pull-down. The core's start-up injects
current into B through a weak NMOS while VREF is below the threshold of an NMOS sense device, and
is off at the operating point. An earlier form that biased the op-amp from replicas of the core's
own npn groups held a second stable state with VREF between 0.5 and 0.87 V from 1.8 to 3.35 V of
supply at ff (one ngspice DC sweep of the supply from 0 V, run once outside the tool), because the output
stage then starves with the core, so the bias was made independent of the core.

Both start-ups are off at the operating point. Operating points of the committed netlist at the
three corners and at -40 and 125 C, run once outside the tool, gave at most 5e-18 A through the
core's injector and 2.0 pA through the bias injector (ff, 125 C), against the plan's 1 nA.
``tests/opamp.test`` holds both below 1 nA at tt and 27 C. Whether the core's start-up releases
only past a 3 sigma offset of the op-amp is shown by the startup bench of a later step.

The groups and their rules are given below. Currents are at 27 C, in units of I/8 = 0.6875 uA.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Current
     - Length
     - Rule
   * - Input pair
     - MP1, MP2, 16 fingers of 9.20 um
     - 1 unit each
     - 4 um
     - area from the input sigma (below), weak inversion
   * - Sinks
     - MN1, MN2, 4 fingers of 4.60 um; master MNB, 2 fingers
     - 2 units each
     - 32 um
     - area from the input sigma at an overdrive of 0.25 V
   * - Top mirror
     - MM1, MM2, 4 fingers of 9.19 um
     - 1 unit each
     - 16 um
     - area from the input sigma, overdrive 0.12 V
   * - Cascodes
     - MC1, MC2, MPC1, MPC2
     - 1 unit each
     - 4 um
     - overdrive 0.10 V
   * - Cascode gate diodes
     - MNCN, MPCP
     - 1 unit each
     - 16 um
     - sized for half a unit at 0.40 V, so the sinks keep 0.37 V and the mirror 0.33 V of drain voltage at tt and 27 C
   * - Tail, bias mirrors
     - MPT (2 fingers), MPA, MPB, MPN, MPCN, 4.12 um fingers
     - 1 unit a finger
     - 4 um
     - overdrive 0.20 V
   * - Output load
     - ML, 34 fingers of 4.12 um
     - 23.4 uA
     - 4 um
     - load_ratio 4.269 times I
   * - Driver
     - MD, 3 fingers of 7.69 um
     - 7.4 uA
     - 2 um
     - overdrive 0.10 V at the 27 C demand
   * - Miller capacitor
     - CC, cap_cmim 45.6 x 45.6 um
     - 3.11 pF
     - -
     - beta gm1 / (2 pi 80 kHz)
   * - Bias resistor
     - RB, 7 rppd strips of 44.25 um
     - 80.07 kohm
     - -
     - n VT ln 8 over one unit

The input sigma of the op-amp is the root sum of squares of the pair's VT and current-factor
mismatch and those of the sinks and the top mirror, each referred to the input by the ratio of its
gm to the pair's. The kit's mismatch library gives 4.5 and 7 mV um for the delvto of hv PMOS and
NMOS devices. The pair's gm/ID is taken at the tables' lowest overdrive of 0.05 V, which is below
its weak-inversion value and so does not understate the other devices' share. The three areas are
raised together in steps of 1.25 from the sizing's 240.9 um2 until the input sigma meets the
sizing's 0.563 mV. That took 2.44 times, and the model then gives 0.382 mV. The groups of four
add 0.03 % to the pair's area and 0.1 % to the sinks', which that figure leaves out. The
sizing's own estimate of section 4 left out the top mirror and took the pair at 0.15 V of
overdrive. With that estimate's areas, a first sign-off run gave a sigma of 0.81 mV for VB - VA
over the 40 samples, against 0.89 mV from this model.

10 Op-amp bench
===============

``benches/opamp.sp`` holds the op-amp alone. Its non-inverting input sits at 0.6 V, its
inverting input follows OUT at DC through a large inductor, so that OUT rests at 1.2 V, and a
resistor draws the core's demand of 2I + Ip from OUT. ``make opamp`` (``bin/bukref opamp``) runs
it at the three corners of the specification and three temperatures. Its figures below are from
a run on the tree of this text, with the matched devices in groups of four.
The offset is the input difference at the operating point, and gain, unity-gain frequency and
phase are those of the open loop with 5 pF on OUT.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - Offset (mV)
     - Gain (dB)
     - Unity gain (kHz)
     - Phase there (deg)
   * - tt
     - -40, 27, 125 C
     - 0.0127, 0.0125, 0.0152
     - 113.3, 115.8, 105.7
     - 482, 520, 522
     - 45.6, 53.5, 56.3
   * - slow
     - -40, 27, 125 C
     - 0.0038, 0.0037, 0.0065
     - 105.7, 113.9, 109.5
     - 304, 424, 434
     - 32.6, 53.6, 57.4
   * - fast
     - -40, 27, 125 C
     - 0.0451, 0.0450, 0.0464
     - 112.5, 115.3, 99.0
     - 606, 628, 623
     - 47.9, 52.9, 55.1

The systematic offset stays below 0.05 mV, against the 0.15 mV that the plan allows, and the gain
is at least 98.9 dB, against 80 dB. With the loop factor of 0.0764 the loop crosses over near
23 to 48 kHz. The phase at the op-amp's own unity gain is that of a follower and is not the loop's
phase margin, which the stability bench of a later step measures. The low 32.6 degrees at slow
and -40 C comes from the pole of the top mirror's gates, whose area the input sigma sets.
``tests/opamp.test`` compares the offset at tt and 27 C with VB - VA of the whole block, and the
unity-gain frequency with gm / (2 pi Cc) and half of it, where the mirror pole has taken half of
the pair's current.

The same bench was run once on the extracted op-amp cell at tt, with
``signoff extract signoff/bandgap.toml bukref_opamp`` and then
``bin/bukref opamp --extracted build/extracted/bukref_opamp.spice``. The extraction holds the
wiring's capacitance, not its resistance. Its figures stand beside the schematic's below. The
pair's gm is not probed on the extracted cell, whose devices lose their schematic names.

.. list-table::
   :header-rows: 1

   * - tt at -40, 27, 125 C
     - Offset (mV)
     - Gain (dB)
     - Unity gain (kHz)
     - Phase there (deg)
   * - Schematic
     - 0.0127, 0.0125, 0.0152
     - 113.3, 115.8, 105.7
     - 482, 520, 522
     - 45.6, 53.5, 56.3
   * - Extracted cell
     - 0.0127, 0.0125, 0.0152
     - 113.2, 115.7, 105.7
     - 476, 513, 514
     - 41.9, 49.8, 52.7

The systematic offset and the gain do not move, because wiring capacitance leaves the operating
point alone. The wiring lowers the unity gain by 1.4 % and the phase there by 3.6 to 3.7 degrees.

11 The block on its schematic
=============================

``signoff run signoff/bandgap.toml`` on the tree of this text measures the rows of the tc and line
benches on ``netlist/bukref_bandgap.spice`` at tt, slow and fast and over 40 mismatch samples at
tt. The tc bench sweeps from 27 C out to 125 C in steps of 14 C and down to -40 C in steps of
13.4 C, and its post script ``bin/bukref measure tc`` prints the figures. The line bench took
the supply from 2.7 to 3.6 V in steps of 0.1 V at -40, 27 and 125 C, then by a dc sweep and now by
a stepped transient (section 13). Every row below is met on
the schematic. Each still stands in ``signoff/pending``, because its item after extraction waits
for the layout of the block.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
   * - vref_27c
     - 1.17 to 1.23 V
     - 1.1951 to 1.2067 V over the corners (fast, slow)
   * - tc_box_typ
     - 15 ppm/C
     - 3.63 ppm/C at tt
   * - tc_box
     - 40 ppm/C
     - 24.2 ppm/C at slow
   * - prediction
     - 3 mV
     - 0.17 mV at tt
   * - line_reg
     - 2 mV
     - 0.54 mV at fast and -40 C
   * - idd_3v3
     - 50 uA
     - 47.0 uA at fast and 125 C
   * - vref_27c_mc
     - 1.17 to 1.23 V
     - 1.1851 to 1.2199 V
   * - vref_sigma
     - 12 mV
     - 7.87 mV
   * - tc_box_mc
     - 40 ppm/C
     - 32.5 ppm/C (sample 15)
   * - line_reg_mc
     - 2 mV
     - 0.69 mV (sample 25)
   * - idd_3v3_mc
     - 50 uA
     - 36.7 uA (sample 10)
   * - tc_regulation, tc_regulation_mc
     - no point out of regulation
     - none at any corner or sample
   * - tc_box_stretch
     - 5 ppm/C, stretch
     - 3.63 ppm/C at tt

The datasheet form of the bench, ``benches/tc_datasheet.sp`` with steps of 4.9 C up and
4.1875 C down, was run once at tt outside CI with the same post script and gave 3.76 ppm/C, with
VREF highest at 22.8 C and lowest at 105.4 C, where the sign-off form's coarser grid gives
3.63 ppm/C.

The supply current at fast and 125 C has 3.0 uA of margin, against the 40.7 uA that section 5
predicts, because the bias, its start-up and the cascode gate diodes draw 6.3 uA more than the
6 uA allowance. The sigma of VREF is 7.87 mV against the 8.50 mV target, and the input offset of
the op-amp, taken as VB - VA at 27 C in each sample of the run made before the matched devices
took whole groups of four units, has a sigma of 0.32 mV
against the 0.38 mV that section 9 predicts, and no sample is beyond 1 mV.

A DC sweep of this loop needed three measures before every sample converged in seconds. At
ngspice's default reltol VREF was only settled to about 1 mV: runs of the same sample that
differed only in their options gave 27 C values up to 4.5 mV apart. Some mismatch samples, and ff
at 125 C and 2.7 V, sat for minutes or for good in gmin stepping, after the kit's HBT model reported
a NaN in its self-heating. The benches therefore set reltol to 1e-4, put a 1 Tohm shunt on every
node and give the core's six nets the sizing model's voltages as a first guess. A point that still
lands in a wrong state counts in regulation_misses, which the rows tc_regulation and
tc_regulation_mc hold to zero. The check holds VA - VB within 1 mV of its own value at 27 C, and
that value within 5 mV, because the op-amp's mismatch offset alone put VA - VB beyond 1 mV in 10
of 40 regulated samples of the first run.

Each half of the tc sweep solves its own operating point at 27 C by gmin stepping, because ngspice
starts every analysis by resetting the npn junctions and the direct Newton step from there never
converged. A deck that ran two operating points stepped gmin again in the second. At ngspice's
default maxord of 2 the cold half's -40 C point also failed to converge from -26.6 C, in all 120
mismatch samples and at tt, slow and fast, and ngspice solved it again from zero by gmin stepping,
for 71 to 110 s in 4 of the 120 samples. The tc benches therefore set maxord to 1, which in a DC
sweep only chooses the earlier point whose state vector a new point starts in. Every point after
27 C then converged from its neighbour, the median run fell from 12.2 to 8.8 s and the slowest
from 209 to 79 s, and no figure moved by more than 0.0001 ppm/C. These times come from the decks
of ``signoff sim signoff/bandgap.toml tc --schematic --samples 120`` (seeds 1 to 120), run two at
a time outside CI.

The stab bench's operating point with the extracted cells did not finish at fast, -40 and 27 C (4
of 18 runs of a sign-off pass), where gmin stepping to ngspice's default gmin failed and the
transient fallback hung. With a gmin of 1e-10 S, which passes at most 0.1 nA across a junction at
1 V, all 18 converged in 11 to 61 s and gave 65.5 to 85.0 degrees (the 18 sign-off decks run once
outside CI, six at a time). A variant with source stepping alone finished in only 6 of 18 runs,
and four of those were out of regulation, which the stab post script refuses.


12 Start-up, supply rejection and stability
============================================

The netlist step writes four more benches. ``benches/startup.sp`` ramps VDD from 0 V to the
corner's supply in 10 us and runs to 200 us in print steps of 0.1 us, with the run stopped after
10,000 time points. It writes VREF and the voltage across every distinct terminal pair of every
npn13G2 and sg13_lv_nmos of the block, and ``bin/bukref measure startup`` prints t_settle_us,
vref_final, npn_vmax, lv_vmax and the point count. The npn array's schematic comes from the layout
step, so its junctions are read at its ports E1 and E2, where every unit is a diode to VSS. The
block has no sg13_lv_nmos, so lv_vmax is 0 V and the post script says so. ``benches/release.sp``
is the same run on the block assembled from its own subcircuits, with a source in series with the
op-amp's input INP that forces the offset to 3 sigma of the sizing's 0.563 mV either way.
``benches/psrr.sp`` puts 1 V of AC on VDD with no capacitor on VREF. ``benches/stab.sp``
assembles the block the same way with Tian's probe between the op-amp's output and VREF, and
``bin/bukref measure stab`` prints pm_deg, the least margin over every 0 dB crossing of the loop
gain. ``benches/step.sp``, which sign-off does not run, steps 1 uA into VREF of the whole block for
a second estimate of the margin from its ring-down.

The table below gives the worst figure of each row from ``signoff run signoff/bandgap.toml`` on
the tree of this text, at tt, slow and fast, at the temperatures of each row, and over 40
mismatch samples at tt for the rows so marked. phase_margin and startup_release are judged on
the assembled benches. The figures of both below come from the run in which only the npn array
was laid out; the last paragraph of this section gives them with every cell extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
   * - psrr_1k
     - at least 45 dB
     - 52.8 dB at fast and 27 C (76.8 dB at slow and -40 C)
   * - psrr_1k_mc
     - at least 45 dB
     - 61.5 dB (sample 25)
   * - npn_junction
     - 1.2 V
     - 0.77 V at slow and -40 C
   * - lv_mos
     - 1.32 V
     - 0 V, no sg13_lv_nmos in the block
   * - vref_final
     - 1.17 to 1.23 V
     - 1.1932 to 1.2092 V
   * - vref_final_mc
     - 1.17 to 1.23 V
     - 1.1850 to 1.2199 V
   * - startup_release
     - 1.10 to 1.30 V, offset forced to 3 sigma
     - 1.1710 V (fast, -3 sigma, 125 C) to 1.2313 V (slow, +3 sigma, 125 C)
   * - phase_margin
     - at least 45 deg, 0 and 100 pF
     - 66.4 deg at fast, -40 C and 100 pF, 83.7 deg with no load
   * - startup_time
     - 50 us, stretch
     - 41.6 us at slow and -40 C

A forced offset of 1.69 mV moves VREF by 22 mV, 1/beta times the offset, and every one of the
12 forced runs ends regulated, so the core start-up has released past the point where an
adverse offset could hold the core off. The loop crosses 0 dB at 38 to 66 kHz, and its gain at
1 kHz is 32.0 to 36.5 dB, below the 35 dB of the plan's PSRR estimate at tt and slow. The PSRR row
is met with 7.8 dB of margin all the same, and the slow corner, with the least loop gain, has the
best PSRR (71 to 77 dB), so the supply's path to VREF is not the loop-gain-limited one that the
estimate assumed.

The margin from Tian's probe is compared with the ring-down of the whole block in
``tests/stab.test`` at tt and 27 C with 470 pF on VREF, where the ring-down can be read: 43.2 deg
from the probe against 44.1 deg from the ring-down. Runs outside CI at 1 nF and 2 nF gave 30.8
against 31.4 deg and 22.1 against 22.5 deg, and at 100 pF 70.2 against 72.2 deg.

The AC benches and the transient benches needed their own ngspice settings. With the settings of
the DC benches, the direct Newton step from the first guess diverged in 3 of 107 trial operating
points (tt at 27 C among them) and then hung in gmin stepping, after the HBT model's self-heating
turned NaN. The AC benches therefore start with gmin stepping (``noopiter``), which converged in
all 107. The start-up benches start from every net at 0 V (``uic``), as the supply does, because
the operating point of the unpowered block is singular at 125 C, and they set no node shunts,
because with them the transient stalled at ff and 125 C.

With the npn array, both resistor arrays, the op-amp and the start-up extracted (capacitance only,
but the rsil row with resistance too), the assembled benches give startup_release 1.1719 to
1.2320 V, and the stab bench 65.8 deg worst, at fast, -40 C and 100 pF, in 16 of its 18 runs
(``make test`` on the tree of the op-amp's layout). At fast and 27 C, with both loads, the
operating point did not finish: gmin stepping again met the NaN of the HBT self-heating. Run once
outside CI on the same decks, rshunt of 1e9, gmin of 1e-10, the KLU solver, transient operating
points (``optran``) and a nodeset of every net of the op-amp from the schematic's operating point
each finished some of these runs and lost others, so none was taken. The row stands in
``signoff/pending`` with these figures.


13 Bench convergence on the extracted block
===========================================

The sign-off run of CI on commit f2471b5 failed: the line bench at ff and 125 C, on the extracted
top cell, had not finished after 5 minutes, so line_reg and idd_3v3 had no value there. The same
deck finished in 7 s on this machine. Its dc sweep starts with a Newton step from the first
guess, which fails on the extracted block, and ngspice then steps gmin; there the HBT model's
self-heating reports a NaN, and a stack sample of a stalled run showed ngspice inside the sparse
solver's factorisation. Whether a run gets through is a matter of rounding: when the deck's
temperature was moved by 0.001 to 0.2 C (16 variants), 3 of 16 did not finish in 90 s, and all
that finished gave the same figures. That is taken as a stand-in for another machine's
arithmetic.

**What blocks Newton.** An npn13G2 whose base and emitter sit at one voltage does not converge
by Newton in ngspice 45: a deck with one npn13G2 with every terminal on ground, and no other
device, needs gmin stepping, and with ``set ngdebug`` ngspice names the unit's substrate node as
NaN (``tests/cases/npn_dummy_op.sp``; with ``selft=0`` there is no NaN, but gmin stepping is
still needed). The extracted npn array holds 110 dummy units with every terminal on VSS, and the
op-amp's bias cell has dummies too, while the schematic has none; the schematic's line deck at ff
and 125 C converges without gmin stepping. In the stab deck at fast and 27 C, given a first guess
of every net from a transient operating point, Newton failed with the dummies in place, converged
once they were taken out, and failed again with a single dummy left in. The dummies are not the
only obstacle: with all of them taken out, the stab deck with its usual first guess of six nets
still needed gmin stepping, met the NaN, and stalled in 2 of 16 temperature variants. These runs
were made once outside CI, on sign-off decks of this machine's build of the f2471b5 layout.

**Line bench.** The supply now starts at the corner's own level, where the operating point comes
from a transient from rest (``optran 0 0 0 100n 100u 0``), and then steps through the levels from
2.7 to 3.6 V, each held 100 us after a 5 us edge, in one transient; VREF is read at the end of
every hold. No run solves an operating point by Newton from scratch. The deck names ``{vdd}``
only for that first hold, because sign-off refuses a deck that never uses it. On the ff and
125 C deck all 16 temperature variants finished, in 17 to 20 s, with 0.469 or 0.470 mV; a first
form that started at 2.7 V also finished all 16 variants there and at slow and -40 C. The
stepped supply gives 0.469 mV and 46.937 uA at ff and 125 C, where the dc sweep gave 0.471 mV
and 46.937 uA (``signoff sim signoff/bandgap.toml line --corner fast``), and ``tests/line.test``
compares both forms on the schematic at tt and 27 C within 20 uV and 0.1 %. The stepped form
takes about 17 s a run against 7 s for the dc sweep, and the line rows run 49 times a sign-off.

**AC benches.** An AC analysis needs the operating point that Newton converges to. A transient
operating point (optran) is not one: with it the psrr deck at tt and 27 C gave 62.07 dB where the
Newton operating point gave 62.85 dB, and a transient of the same block with 20 mV at 1 kHz on
VDD, read by ngspice's Fourier analysis, gave 14.41 uV on VREF, that is 62.85 dB. The stab deck
crossed 0 dB at 54.8 kHz with the transient operating point, against 65.7 kHz. The psrr bench
keeps gmin stepping from the start; all 16 temperature variants and 12 variants with VDD moved by
up to 21 uV finished at ff and 125 C. The stab bench at fast and 27 C with no load stalled in 1 of
16 temperature variants and 2 of 12 supply variants, and KLU, more Newton iterations, source
stepping alone, a gmin of 1e-12 and a second pass from a first guess of every net each failed or
stalled in some variants. The stab bench is unchanged and stands open in ``signoff/pending`` as
``bukref:bench_convergence``.

A second pass was tried once outside CI on the 18 stab decks of that build: a transient
operating point first, then a deck with a ``.nodeset`` of every net from it, the npn units whose
terminals are all on one net left out (they carry no current and touch no other net), and Newton
alone (``optran 1 0 0 0 100u 0``). 16 of the 18 converged in 14 to 19 s, and on the fast and
27 C deck all 28 variants converged, with pm_deg within 0.001 deg of each other and 0.03 deg of
the sign-off run's 83.28 deg. Both slow and 125 C decks (0 and 100 pF) failed. On the 0 pF one,
Newton with a limit of 2000 iterations ran for 200 s without converging, with no net marked as
still moving, and the deck converged only once gmin stepping was allowed, which met the NaN
again. The route is not taken until that case is understood.

With the resistor cells' sense taps of issue 24, the stab bench at fast and 125 C (0 and 100 pF)
hung in a sign-off pass: gmin stepping, true gmin stepping and source stepping failed, ngspice
named the emitter and base of a dummy npn in the array as singular, and the transient fallback ran
past 2 minutes. On the 18 decks of that pass, run once outside CI with a time-out of 150 s, a gmin
of 1e-9 S converged in all 18 but moved pm_deg by up to 2 deg, the default gmin and a deck without
``.nodeset`` each hung at fast and -40 C, and a shunt of 10 Gohm on every node (``rshunt=1e10``)
with the gmin of 1e-10 S converged in all 18, in 5 to 17 s, within 0.25 deg of the 16 decks that
had converged with 1 Tohm. The stab bench now shunts every node with 10 Gohm, at most 0.36 nA
from a node at 3.6 V, and the sign-off run of issue 24 gave 65.45 to 84.89 deg.


14 Stretch rows and area on the extracted block
===============================================

The sign-off run of ``.ci/run`` on commit e7f7dc3 (a clean clone, two cores) judged the stretch
rows on the extracted top cell. Its line rows had no value, for the reason that f0393ca fixed;
the tc and start-up benches and the layout have not changed since. startup_time is met: 43.36 us
at slow and -40 C against 50 us, with 25.85 us the fastest of the six runs. tc_box_stretch is
missed: 10.19 ppm/C at tt against 5 ppm/C (the typical row, 15 ppm/C, is met). area is missed:
the bounding box of ``bukref_bandgap`` is 152,451 um2 against 50,000 um2. On the block of issue
24, with the core sensed at its heads and the stand-ins of Layout of the arrays, section 6, its
sign-off run gives 7.83 ppm/C for tc_box_stretch and 153,267 um2 for area, both still missed. The
cells' own boxes, from the run of e7f7dc3,
share it as below; the rest is the wiring channel, the core's tie ring and the spacing between
cells.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Share of the top cell
   * - bukref_opamp
     - 95,892
     - 62.9 %
   * - bukref_qarray
     - 28,795
     - 18.9 %
   * - bukref_rppd_array
     - 3,243
     - 2.1 %
   * - bukref_startup
     - 1,089
     - 0.7 %
   * - bukref_rsil_row
     - 301
     - 0.2 %
   * - Channel, ring and spacing
     - 23,131
     - 15.2 %
   * - bukref_bandgap
     - 152,451
     - 100 %

The op-amp alone is nearly twice the stretch area, so the area row waits for the compact op-amp
of a later issue. The line bench's stepped supply uses ngspice's transient operating point, and
sign-off notes that such a point may leave a node floating or unsettled: every level is held
95 us after its edge before it is read, and on the schematic the figures match a dc sweep within
20 uV and 0.1 % (``tests/line.test``).
