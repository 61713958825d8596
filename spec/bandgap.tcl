# ==============================================================================
# bandgap.tcl              Design targets of the bandgap
# ==============================================================================

set block          bukref_bandgap
set kit            ihp-sg13g2

# npn pair, Q1 = 8 M units and Q2 = M units
# M = 64 stands until the sizing step chooses it.
set M              64

# Ranges
set temp_range     {-40 125}
set supply_range   {2.7 3.6}

# Resistor types of R1, R2 and the top resistors
set resistor_types {R1 rppd R2 rsil top rppd}
