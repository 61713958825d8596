* two_pole_loop.sp: ideal two-pole loop behind Tian's probe
* ==============================================================================
* two_pole_loop.sp         Ideal two-pole loop behind Tian's probe
* ==============================================================================
* The loop gain is T(s) = A0 / ((1 + s/p1) (1 + s/p2)) with
*   A0 = g1 r1 g2 (r2 || rin)
*   p1 = 1 / (r1 c1)
*   p2 = 1 / ((r2 || rin) c2)
* The driving side has an output resistance r2 at out, and the load side an
* input resistance rin and capacitance c2 at vref. Neither the voltage ratio
* nor the current ratio of the probe alone is T, only their combination.
* The analysis lines are added by the test that runs this deck.

.param g1=1m r1=100k c1=16n g2=1m r2=20k rin=20k c2=100p

* Load side and first stage
Rin    vref 0    {rin}
C2     vref 0    {c2}
G1     0    n1   vref 0 {g1}
R1     n1   0    {r1}
C1     n1   0    {c1}

* Driving side, inverting
G2     out  0    n1   0 {g2}
R2     out  0    {r2}

* Tian's probe
Vprobe out  vref dc 0 ac 1
Iprobe 0    out  dc 0 ac 0
.end
