.subckt ovem_clamp VDD VSS VAMP VREF VEA NBIAS

* vamp sense, seven eighths
XRS0 VAMP VS VSS rppd w=0.5u l=104u $ one unit over seven, the network's unit, 3 uA at 1.4 V
XRS1 VS S2 VSS rppd w=0.5u l=104u
XRS2 S2 S3 VSS rppd w=0.5u l=104u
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
XRD1 TAIL SA VSS rppd w=0.5u l=52u b=0 $ 27 kOhm a side
XRD2 TAIL SB VSS rppd w=0.5u l=52u b=0
XPS DS VS SA VDD sg13_hv_pmos w=10u l=2u ng=1
XPR DR VREF SB VDD sg13_hv_pmos w=10u l=2u ng=1
XND DR DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ mirror unit

* dead zone
* the pair's output first fills this 1.25 uA sink, so with VAMP below about 0.9 V DR sits at
* ground and the sink from VEA is off. Without it the pair, which never switches fully, stayed
* in the amplifier's loop at the set point and took 27 dB from its gain.
XNO DR NBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 $ half an NBIAS unit
XNS DS DS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ dummy load, keeps the pair symmetric

* sink from VEA, ten units
XNK0 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ 12.5 uA at balance
XNK1 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK2 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK3 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK4 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK5 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK6 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK7 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK8 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XNK9 VEA DR VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XCVEA VEA VSS cap_cmim w=100u l=100u $ 15 pF, the clamp loop's dominant pole

* wire-load estimates
CwVS VS VSS 3f
CwPBC PBC VSS 5f
CwTAIL TAIL VSS 3f
CwDR DR VSS 5f
.ends ovem_clamp
