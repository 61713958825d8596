.. ==============================================================================
.. sizing.rst               Sized core of the bandgap
.. ==============================================================================

==========================
Sizing of the bandgap core
==========================

The core is sized by ``bin/bukref size`` from ``spec/bandgap.tcl`` and the fitted kit
``kit/sg13g2.tcl``. Every figure below comes from that run, as written to
``build/size/bandgap.tcl``, with the resistor types rppd, rsil and rppd for R1, R2 and the top
resistors.

1 Model
=======

The sizing solves the loop VBE1 + I R1 = VBE2 + I R2 at each temperature from -40 to 125 C. VBE of
a unit comes from the Meijer fits at the two grid currents that bracket its emitter current, each
shifted by n(T) VT ln(i/IE). Every unit loses its collector-substrate leakage before its emitter,
and every resistor is built from the fitted body and contact heads of its type. VREF then follows
from VREF = s VBE2 + I [s (R2 + Rb) + 2 Rs].

The virtual TC is the one that zeroes the curvature of VREF at 27 C, and r0 follows from equation
(41) of "Low cost curvature correction of bandgap references for integrated sensors". The top
resistance Rb makes VREF equal at -40 and 125 C, Rp carries 5 uA and Rs sets VREF to 1.200 V at
27 C. The model is checked against an ngspice run of the sized core with the kit's npn13G2 units
and resistor strips and an ideal op-amp. The largest difference is 0.031 mV, at -25 C.

2 Chosen values
===============

The sizing chose M = 63, so the array holds 504 Q1 and 63 Q2 units in 7 x 9 tiles. The table
below lists the resistors at 27 C.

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
     - 40.457
     - 10.464
   * - R2
     - rsil
     - 2
     - 31.925
     - 0.456
   * - Ra, Rb
     - rppd
     - 3
     - 38.574
     - 29.941
   * - Rs
     - rppd
     - 3
     - 34.761
     - 27.002
   * - Rp
     - rppd
     - 12
     - 49.547
     - 153.594

The virtual TC is 36.4 ppm/K through equation (41), with r0 = 22.94. Taken from R1(T) - R2(T)
with the contact heads, it is 28.6 ppm/K. Each device of the op-amp input pair and of its load
mirror needs 211.8 um2 for an input offset sigma of 0.6 mV. The output stage must source
27.6 uA, 1.3 times the most that 2I plus the Rp current reaches at any corner pair and
temperature.

3 Predictions
=============

The predicted figures at typical are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted
     - Limit
   * - Box TC, typical
     - 6.64 ppm/C
     - 15 ppm/C (stretch 5 ppm/C)
   * - Box TC, worst of the three sign-off corners
     - 24.38 ppm/C (hbt wcs with res wcs)
     - 40 ppm/C
   * - sigma(VREF)
     - 6.79 mV (npn 3.66 mV, op-amp 5.72 mV)
     - 12 mV
   * - sigma(TC), npn area mismatch
     - 10.16 ppm/C
     - none
   * - Box TC plus 3.2 sigma(TC)
     - 39.14 ppm/C
     - 40 ppm/C

Resistor mismatch is not part of the predicted sigma(VREF).

4 Leakage of the npn units
==========================

At 125 C each npn13G2 unit loses about 85 pA from its collector to the substrate (the
``leakage`` rows of ``kit/sg13g2.tcl``). With M = 63 and 5.5 uA in each branch, a Q1 unit carries
only about 11 nA, so the Q1 group loses close to 1 % of its current at 125 C while Q2 loses 0.1 %.
This raises VREF at the hot end. The sizing models it. A trial of the same sizing code at M = 64
with the leakage table set to zero, run once outside the tool and repeated by no test, predicted
a typical box TC of 0.5 ppm/C, where the sizing with the leakage predicts 6.6 ppm/C. The typical box TC is
therefore set by the leakage, and it grows with M, against the mismatch that falls with M. This
is why the least M that meets the mismatch budget is chosen, and why the stretch row of 5 ppm/C
is expected to be missed at this core current.
