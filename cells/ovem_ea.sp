.subckt ovem_ea VDD VSS INP INN OUT NBIAS

* bias, two nbias units give 5 uA
XMB1 pbias NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XMB2 pbias NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XMPB pbias pbias VDD VDD sg13_hv_pmos w=8u l=2u

* tail, twice the bias branch
XMT tail pbias VDD VDD sg13_hv_pmos w=16u l=2u

* input pair, inp on the mirror's output side
XM1 d1 INN tail tail sg13_hv_pmos w=20u l=2u
XM2 x INP tail tail sg13_hv_pmos w=20u l=2u

* mirror load, long for matching
XM3 d1 d1 VSS VSS sg13_hv_nmos w=4u l=4u
XM4 x d1 VSS VSS sg13_hv_nmos w=4u l=4u

* second stage, 25 uA, sized to the load's current density so vgs matches the mirror
XM6 OUT x VSS VSS sg13_hv_nmos w=20u l=4u
XM7 OUT pbias VDD VDD sg13_hv_pmos w=40u l=2u

* miller compensation with nulling resistor
XRZ x z VSS rppd w=0.5u l=40u
XCC z OUT cap_cmim w=40u l=40u

* wire-load estimates
Cwtail tail VSS 5f
Cwx x VSS 5f
Cwd1 d1 VSS 5f
Cwz z VSS 5f
.ends ovem_ea
