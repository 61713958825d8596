* npn_dummy_op.sp: one npn13G2 with every terminal on ground
* ==============================================================================
* The smallest deck in which the kit's npn13G2 does not converge by Newton in
* ngspice 45: the unit sits at zero bias, as the dummies of the npn array do,
* and ngspice falls back to gmin stepping. With `set ngdebug` it names the
* unit's substrate node xq1.s1 as NaN. To run it, set PDK=ihp-sg13g2 and start
* ngspice -b in a folder that holds the kit's .spiceinit. No test runs it; the
* sizing document cites it in section 13.
* ==============================================================================
.lib cornerHBT.lib hbt_typ
V1 a 0 1
R1 a b 1k
R2 b 0 1k
XQ1 0 0 0 0 npn13G2 Nx=1
.control
set ngdebug
op
print v(b)
.endc
.end
