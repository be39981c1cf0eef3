.subckt ovem_splitter VDD VSS IN PH1 PH2

* two-inverter path to PH1
* the small first inverter drives a large one, so this path is as slow as the three tapered stages
XPa1 a1 IN VDD VDD sg13_hv_pmos w=1.5u l=0.5u $ weak first stage sets the path delay
XNa1 a1 IN VSS VSS sg13_hv_nmos w=0.8u l=0.6u
XPa2 PH1 a1 VDD VDD sg13_hv_pmos w=8u l=0.5u $ drives four leg driver gates
XNa2 PH1 a1 VSS VSS sg13_hv_nmos w=4u l=0.6u

* three-inverter path to PH2
XPb1 b1 IN VDD VDD sg13_hv_pmos w=2.5u l=0.5u $ unit stage
XNb1 b1 IN VSS VSS sg13_hv_nmos w=1.3u l=0.6u
XPb2 b2 b1 VDD VDD sg13_hv_pmos w=5u l=0.5u $ fanout two taper
XNb2 b2 b1 VSS VSS sg13_hv_nmos w=2.6u l=0.6u
XPb3 PH2 b2 VDD VDD sg13_hv_pmos w=8u l=0.5u $ same output stage as PH1
XNb3 PH2 b2 VSS VSS sg13_hv_nmos w=4u l=0.6u

* wire-load estimates
Cwa1 a1 VSS 2f
Cwb1 b1 VSS 2f
Cwb2 b2 VSS 2f
.ends ovem_splitter
