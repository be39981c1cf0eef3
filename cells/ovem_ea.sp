.subckt ovem_ea VDD VSS INP INN OUT NBIAS

* bias
XMB1 pbias NBIAS VSS VSS sg13_hv_nmos w=4u l=4u $ nbias unit, 2.5 uA
XMB2 pbias NBIAS VSS VSS sg13_hv_nmos w=4u l=4u $ nbias unit, 2.5 uA
XMPB pbias pbias VDD VDD sg13_hv_pmos w=8u l=2u $ 5 uA reference for the pmos sources

* input stage
XMT tail pbias VDD VDD sg13_hv_pmos w=16u l=2u $ 10 uA tail
XM1 d1 INN tail tail sg13_hv_pmos w=20u l=2u $ source-tied well keeps headroom at 3.0 v and -40 c
XM2 x INP tail tail sg13_hv_pmos w=20u l=2u $ inp on the output side makes the path non-inverting
XM3 d1 d1 VSS VSS sg13_hv_nmos w=4u l=4u $ long mirror for offset
XM4 x d1 VSS VSS sg13_hv_nmos w=4u l=4u $ long mirror for offset

* output stage
XM6 OUT x VSS VSS sg13_hv_nmos w=20u l=4u $ five mirror units at 25 uA, no systematic offset
XM7 OUT pbias VDD VDD sg13_hv_pmos w=40u l=2u $ 25 uA, pulls OUT to the rail when XM6 is off

* compensation
XRZ x z VSS rppd w=0.5u l=40u $ 21 kohm puts the zero in the left half plane
XCC z OUT cap_cmim w=30u l=30u $ 1.35 pf, loop crossover near 180 khz at a gain of 31
.ends ovem_ea
