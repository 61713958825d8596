# ==============================================================================
# top_parts.tcl            Five cells' boxes and pins for the top plan
# ==============================================================================
# Round values near those of the built cells, so that the plan can be
# followed on paper. Boxes and pins are in each cell's own um.

set top_parts [dict create \
    qarray [dict create cell bukref_qarray box {-3.0 -6.0 191.0 142.0} \
        pins {
            {E1  metal4   8.0 140.0 182.0 142.0}
            {E2  metal4  15.0  -6.0 177.0  -4.0}
            {VSS metal2 190.0  66.0 191.0  67.0}
        } \
        straps {
            {VSS metal2  -3.0 -3.0  -2.0 139.0}
            {VSS metal2 190.0 -3.0 191.0 139.0}
        } \
        rails {
            {-0.8 0.8} {70.3 71.9} {134.3 135.9}
        }] \
    rppd [dict create cell bukref_rppd_array box {-3.0 -33.0 49.0 33.0} \
        pins {
            {VREF       metal2 -3.0  -27.5 -2.0  -27.0}
            {VREF/sense metal2 -3.0  -30.5 -2.0  -30.0}
            {T          metal2 -3.0  -26.5 -2.0  -26.0}
            {A/sense    metal2 48.0   30.0 49.0   30.5}
            {B/join     metal2 30.75  32.0 31.25  33.0}
            {E1/join    metal2 22.75 -33.0 23.25 -32.0}
            {VSS        metal2 48.0   26.0 49.0   26.5}
        }] \
    rsil [dict create cell bukref_rsil_row box {-3.0 -25.0 7.0 22.0} \
        pins {
            {B/sense metal2 -3.0  19.0 -2.0  19.5}
            {B/join  metal2  2.75 21.0  3.25 22.0}
            {E2/join metal2  2.75 -25.0 3.25 -24.0}
            {VSS     metal1 -3.0  -0.5 -2.2   0.5}
        }] \
    opamp [dict create cell bukref_opamp box {-1.0 -1.0 332.0 317.0} \
        pins {
            {OUT metal3  95.0 316.0  95.5 317.0}
            {VDD metal3  99.0 316.0  99.5 317.0}
            {VSS metal3 100.2 316.0 100.7 317.0}
            {INN metal3 101.4 316.0 101.9 317.0}
            {INP metal3 102.6 316.0 103.1 317.0}
            {PB  metal3 103.8 316.0 104.3 317.0}
        }] \
    startup [dict create cell bukref_startup box {0.0 -1.0 36.0 29.0} \
        pins {
            {VDD  metal3 12.0 28.0 12.5 29.0}
            {VSS  metal3 13.2 28.0 13.7 29.0}
            {VREF metal3 14.4 28.0 14.9 29.0}
            {B    metal3 15.6 28.0 16.1 29.0}
            {PB   metal3 16.8 28.0 17.3 29.0}
        }]]
