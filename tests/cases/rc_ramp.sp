* rc_ramp.sp: ramp into an RC, written as the start-up bench writes its table
* ==============================================================================
* rc_ramp.sp               Ramp into an RC in the start-up table format
* ==============================================================================
* VDD ramps from 0 to V = 1.2 V in Tr = 10 us into R1 C1 (tau = 5 us). After
* the ramp, v(cap) trails V by V tau/Tr (1 - exp(-Tr/tau)) exp(-(t - Tr)/tau).
* The voltage across R1 stands in for an npn column and peaks at Tr, and
* -v(in) stands in for an lv column, largest in size (1.2 V) from Tr on.

Vdd in  0   pwl(0 0 10u 1.2)
R1  in  cap 5k
C1  cap 0   1n

* Tight tolerance and a step of at most 20 ns, so the settling time is
* read from the table to well under 1 %
.option reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10n 200u 0 20n
let vref = v(cap)
let npn_1 = v(in) - v(cap)
let lv_1 = -v(in)
wrdata startup.txt vref npn_1 lv_1
.endc
.end
