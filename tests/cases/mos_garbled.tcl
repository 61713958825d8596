# ==============================================================================
# mos_garbled.tcl          MOS fragment with a garbled number
# ==============================================================================
# Round values, so that the interpolation can be worked out on paper.
# The T0 line is read and skipped.

T0    300.15

#        device          w_um    vds
mos_unit sg13_hv_nmos   10.00   1.00

#      device        corner  l_um  temp       vt
mos_vt sg13_hv_nmos  tt      1.00   -40  0.70000
mos_vt sg13_hv_nmos  tt      1.00   125  0.50000
mos_vt sg13_hv_nmos  tt      2.00   -40  0.68000
mos_vt sg13_hv_nmos  tt      2.00   125  0.48000

#         device        corner  l_um  temp overdrive     density   gm_id     gain
mos_point sg13_hv_nmos  tt      1.00   -40      0.10 1.00000e-07  20.000   200.00
mos_point sg13_hv_nmos  tt      1.00   -40      0.20 4.00000e-07  10.000   150.00
mos_point sg13_hv_nmos  tt      1.00   -40      0.40 1.60000e-06   5.000   100.00
mos_point sg13_hv_nmos  tt      1.00   125      0.10 4.00000e-07  16.000   100.00
mos_point sg13_hv_nmos  tt      1.00   125      0.20 1.60000e-06   8.000    80.00
mos_point sg13_hv_nmos  tt      1.00   125      0.40 6.40000e-06   4.000    60.00
mos_point sg13_hv_nmos  tt      2.00   -40      0.10 2.00000e-07  20.000   400.00
mos_point sg13_hv_nmos  tt      2.00   -40      0.20 8.00000e-07  10.000   300.00
mos_point sg13_hv_nmos  tt      2.00   -40      0.40 3.20000e-06   5.000   200.00
mos_point sg13_hv_nmos  tt      2.00   125      0.10 8.00000e-07  16.000   200.00
mos_point sg13_hv_nmos  tt      2.00   125      0.20 3.2000O-06   8.000   160.00
mos_point sg13_hv_nmos  tt      2.00   125      0.40 1.28000e-05   4.000   120.00
