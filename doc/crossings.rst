.. ==============================================================================
.. crossings.rst            Benches at the crossings of the corner ranges
.. ==============================================================================

======================================
Benches at the crossings of the ranges
======================================

The sign-off corners hold MOS, resistor, capacitor and HBT corners together: slow is ss with wcs
at 2.7 V and fast is ff with bcs at 3.6 V. The crossings below mix the ranges where the
specification allows it, and each bench of the block ran once at each crossing, outside CI: first
on the schematic (section 3), then on the extracted block (section 2). On the schematic every row
was met at every crossing. On the extracted block tc_box misses its 40 ppm/C at res_bcs_hbt_wcs
with 43.8 ppm/C; that crossing is not a sign-off corner, and the miss stands in
``signoff/pending`` as ``bukref:crossing_res_bcs_hbt_wcs`` with its figure.

1 Crossings
===========

The crossings are the corners of ``signoff/crossings.toml``, listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors, capacitors, HBTs
     - Supply
     - Temperature
   * - slow_cold
     - ss
     - wcs, wcs, wcs
     - 2.7 V
     - -40 C
   * - fast_hot_low
     - ff
     - bcs, bcs, bcs
     - 2.7 V
     - 125 C
   * - res_bcs_hbt_wcs
     - tt
     - bcs, typ, wcs
     - 3.3 V
     - 27 C
   * - res_wcs_hbt_bcs
     - tt
     - wcs, typ, bcs
     - 3.3 V
     - 27 C

The tc bench sweeps temperature from -40 to 125 C itself, so its temperature column does not
apply. The other benches run at the crossing's temperature, and the line bench takes the supply
from 2.7 to 3.6 V at that temperature. Each bench ran once at each crossing with the command below,
for BENCH in tc, line, startup and psrr, and with ``--at cload=0,100p`` for stab; the schematic's
runs added ``--schematic``.

::

    signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0

2 Results on the extracted block
================================

These runs used the benches of commit e7f7dc3 and the cells and extracted top cell that
``signoff/crossings.toml`` names, built from f2471b5, whose layout e7f7dc3 keeps. The line bench
is the stepped one of the sizing document, section 13. Every run converged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref_27c (V)
     - tc_box_ppm
     - regulation_misses
     - model_err_mv
     - dvref_mv
     - idd_3v3_ua
   * - slow_cold
     - 1.2092
     - 30.43
     - 0
     - 12.51
     - 0.414
     - 23.2
   * - fast_hot_low
     - 1.1987
     - 7.71
     - 0
     - 2.32
     - 0.472
     - 46.9
   * - res_bcs_hbt_wcs
     - 1.2150
     - 43.81 (limit 40)
     - 0
     - 19.72
     - 0.428
     - 35.8
   * - res_wcs_hbt_bcs
     - 1.1927
     - 19.32
     - 0
     - 9.67
     - 0.544
     - 29.5

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_settle_us
     - vref_final (V)
     - npn_vmax (V)
     - psrr_1k_db
     - pm_deg, 0 pF
     - pm_deg, 100 pF
   * - slow_cold
     - 43.4
     - 1.2064
     - 0.771
     - 70.9
     - 85.0
     - 69.8
   * - fast_hot_low
     - 28.1
     - 1.1977
     - 0.515
     - 68.9
     - 83.3
     - 68.1
   * - res_bcs_hbt_wcs
     - 30.4
     - 1.2150
     - 0.679
     - 64.1
     - 84.1
     - 69.3
   * - res_wcs_hbt_bcs
     - 34.0
     - 1.1927
     - 0.667
     - 61.8
     - 84.3
     - 69.7

The crossing of bcs resistors with wcs HBTs gave 36.33 ppm/C on the schematic and 43.81 ppm/C
extracted, and its model_err_mv grew from 15.75 to 19.72 mV. The sign-off corners move the
resistor and HBT corners together, and there the extracted block gives at most 30.43 ppm/C (slow).
The extracted rsil row adds 21 ohm of contacts and wiring in series with R2, which the sizing does
not yet hold (the prediction row). That wiring is the likely cause of the larger miss where the
resistor and HBT corners part, but no run has separated it from the rest of the extraction.

The tc bench was run again at the four crossings on the extracted block of issue 24, whose core
senses its heads and whose netlist holds the kit's wiring TC and the npn wiring (Layout of the
arrays, section 6), by ``signoff sim signoff/crossings.toml tc --corner CROSSING --samples 0``.
Only the tc bench was run again. The figures are given below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref_27c (V)
     - tc_box_ppm
     - regulation_misses
     - model_err_mv
   * - slow_cold
     - 1.2075
     - 28.32
     - 0
     - 10.53
   * - fast_hot_low
     - 1.1966
     - 9.38
     - 0
     - 4.73
   * - res_bcs_hbt_wcs
     - 1.2128
     - 41.28 (limit 40)
     - 0
     - 17.30
   * - res_wcs_hbt_bcs
     - 1.1910
     - 21.40
     - 0
     - 11.65

The crossing of bcs resistors with wcs HBTs still misses the 40 ppm/C, by 1.28 ppm/C, and stands in
signoff/pending.

3 Results on the schematic
==========================

The DC benches gave the figures below. model_err_mv is held only at tt by the specification, and
is given here to show how far the sizing model moves at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - vref_27c (V)
     - tc_box_ppm
     - regulation_misses
     - model_err_mv
     - dvref_mv
     - idd_3v3_ua
   * - slow_cold
     - 1.2067
     - 24.21
     - 0
     - 9.24
     - 0.398
     - 23.2
   * - fast_hot_low
     - 1.1957
     - 13.27
     - 0
     - 6.28
     - 0.460
     - 47.0
   * - res_bcs_hbt_wcs
     - 1.2119
     - 36.33
     - 0
     - 15.75
     - 0.414
     - 35.8
   * - res_wcs_hbt_bcs
     - 1.1902
     - 25.16
     - 0
     - 12.92
     - 0.527
     - 29.5

The start-up, supply rejection and stability benches gave the figures below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - t_settle_us
     - vref_final (V)
     - npn_vmax (V)
     - psrr_1k_db
     - pm_deg, 0 pF
     - pm_deg, 100 pF
   * - slow_cold
     - 41.4
     - 1.2044
     - 0.769
     - 76.8
     - 85.5
     - 70.5
   * - fast_hot_low
     - 27.5
     - 1.1937
     - 0.515
     - 72.4
     - 83.9
     - 68.9
   * - res_bcs_hbt_wcs
     - 29.6
     - 1.2119
     - 0.675
     - 65.1
     - 84.6
     - 70.0
   * - res_wcs_hbt_bcs
     - 33.0
     - 1.1902
     - 0.663
     - 62.8
     - 84.9
     - 70.5

lv_vmax is 0 V at every crossing, because the block has no sg13_lv_nmos. The closest approach to
a limit is tc_box_ppm at res_bcs_hbt_wcs, 36.3 ppm/C against 40 ppm/C, which is more than
either sign-off corner gives (24.2 ppm/C at slow), where the resistor and HBT corners move
together. The crossings of resistors against HBTs ran only at 27 C for the start-up, PSRR and
stability benches.
