.subckt ovem_clamp VDD VSS VAMP VREF VEA NBIAS

* vamp sense, three quarters
XRS0 VAMP S1 VSS rppd w=0.5u l=104u $ two units over six, the network's unit, 3 uA at 1.4 V
XRS1 S1 VS VSS rppd w=0.5u l=104u
XRS2 VS S3 VSS rppd w=0.5u l=104u
XRS3 S3 S4 VSS rppd w=0.5u l=104u
XRS4 S4 S5 VSS rppd w=0.5u l=104u
XRS5 S5 S6 VSS rppd w=0.5u l=104u
XRS6 S6 S7 VSS rppd w=0.5u l=104u
XRS7 S7 VSS VSS rppd w=0.5u l=104u
XCS VS VSS cap_cmim w=18u l=18u $ 0.5 pF, a pole near 4 MHz against the edge spikes

* bias
XNB PBC NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ one NBIAS unit, 2.5 uA
XPB PBC PBC VDD VDD sg13_hv_pmos w=10u l=5u ng=1 $ 2.5 uA pmos unit
XPT1 TAIL PBC VDD VDD sg13_hv_pmos w=10u l=5u ng=1 $ two units, 5 uA
XPT2 TAIL PBC VDD VDD sg13_hv_pmos w=10u l=5u ng=1

* degenerated pair
* The amplifier is at its positive limit whenever the clamp holds, so VEA is a current source into
* CVEA and the clamp's gain sets an integrator. The degeneration holds its crossover near 1 MHz.
XRD1 TAIL SA VSS rppd w=0.5u l=104u b=0 $ 54 kOhm a side
XRD2 TAIL SB VSS rppd w=0.5u l=104u b=0
XPS DS VS SA VDD sg13_hv_pmos w=10u l=2u ng=1
XPR DR VREF SB VDD sg13_hv_pmos w=10u l=2u ng=1
XND DR DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ mirror unit
XNS DS DS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ dummy load, keeps the pair symmetric

* sink from VEA, ten units
XNK0 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ 25 uA at balance, the amplifier's full source current
XNK1 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK2 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK3 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK4 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK5 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK6 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK7 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK8 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK9 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XCVEA VEA VSS cap_cmim w=82u l=82u $ 10 pF, the clamp loop's dominant pole

* wire-load estimates
CwVS VS VSS 3f
CwPBC PBC VSS 5f
CwTAIL TAIL VSS 3f
CwDR DR VSS 5f
.ends ovem_clamp
