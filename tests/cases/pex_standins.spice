* standins, extracted by `signoff extract`, VDD and VSS lumped
.subckt standins VDD VREF VSS
X0 VDD a__a_1_2t0 VSS VSS sg13_hv_nmos w=1u l=1u
X1 e1 a__a_1_2t0 VSS rppd l=39.34u w=1u
X2 b__a_3_4t0 e2 VSS rsil l=23.48u w=1u
X3 net_5_6 x4_nq VSS rppd l=44.25u w=1u
X4 net_5_6 VREF VSS rppd l=44.25u w=1u postsim=1
X5 VSS VSS VSS rhigh l=10u w=1u postsim=1
X6 e1 e1 VSS VSS npn13g2 nx=1
X7 e1 e1 VSS VSS npn13g2 nx=1
X8 e2 e2 VSS VSS npn13g2 nx=1
X9 VSS VSS VSS VSS npn13g2 nx=1
X10 x4_nq x4_nq VSS VSS npn13g2 nx=1
X11 x4_na x4_na VSS VSS npn13g2 nx=1
X12 x4_gn x4_gn x4_na VSS sg13_hv_nmos w=1u l=1u
Rw0 a__a_1_2t0 a 7.0
Rw1 b__a_3_4t0 b 3.5
Rw2 VREF net_5_6 1.25
Rfloat0 x4_gn 0 1e15
C0 e1 VSS 1e-15
C1 x4_nq VDD 2e-16
.ends standins
