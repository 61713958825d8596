# spec file of the bandgap with the sigma(VREF) target left out

set block          bukref_bandgap
set kit            ihp-sg13g2

# npn pair, Q1 = 8 M units and Q2 = M units. bin/bukref size writes the
# chosen M here, and chooses it from M_range.
set M              54
set M_range        {16 100}

# Ranges
set temp_range     {-40 125}
set supply_range   {2.7 3.6}

# Resistor types of R1, R2 and the top resistors, chosen by make explore
# (doc/explore.rst)
set resistor_types {R1 rppd R2 rsil top rppd}

# Sizing targets
set vref_target    1.200       ;# V at 27 C
set core_current   5.5e-6      ;# A in each branch at 27 C
set rp_current     5.0e-6      ;# A in Rp at 27 C
set strip_length   50.0        ;# um, longest resistor strip
set strip_minimum  2.0         ;# um, shortest strip of R2
set tc_limit       40.0        ;# ppm/C, box TC over mismatch
set sigma_count    3.2         ;# sigmas of TC that every one of 40 samples needs
set offset_sigma   0.6e-3      ;# V, op-amp input offset
set overdrive      {0.15 0.25} ;# V, input pair and load mirror
set output_margin  1.3         ;# output stage over 2I + Ip at its largest
set resistor_sigma 1.5e-3      ;# V, resistor-ratio share of sigma(VREF)
set opamp_current  6.0e-6      ;# A, op-amp first stage and bias
