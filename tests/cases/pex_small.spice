* small, extracted by Magic
.subckt small VDD VREF VSS
X0 VDD__label0xt1 a__a_1_2t0 VSS__label2xt3 VSS__label2xt4 sg13_hv_nmos w=1u l=1u
R0 VSS__label2xt3 VSS__label2xt4 12.5
R1 VSS VSS__label2xt3 3.25
R2 a__a_1_2t0 a 7.0
R3 VDD__label0xt1 VDD 2.0
R4 VSS_x VSS 1.0
R5 VSSX__a_1_1t0 VSS__label2xt4 4.0
C0 VDD__label0xt1 VDD 1e-16
C1 VDD__label0xt1 VSS__label2xt4 2e-15
C2 a VREF 3e-16
.ends small
