.subckt ovem_refbuf VDD VSS IN OUT NBIAS

* bias
XNB1 PB NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ one NBIAS unit, 2.5 uA
XPB PB PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1 $ 2.5 uA pmos unit

* tail
XPT1 TAIL PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1 $ two units, 5 uA
XPT2 TAIL PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1

* input pair, IN on the mirror's output side
XPIN D2 IN TAIL VDD sg13_hv_pmos w=20u l=10u ng=2 $ 200 um2 for offset, wide for tail headroom at 3.0 V
XPFB D1 OUT TAIL VDD sg13_hv_pmos w=20u l=10u ng=2

* mirror load
XNL1 D1 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1 $ long, so its mismatch refers little to the input
XNL2 D2 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1

* second stage
XNO1 OUT D2 VSS VSS sg13_hv_nmos w=5u l=15u ng=1 $ three load units at three times the current, no systematic offset
XNO2 OUT D2 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XNO3 OUT D2 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XPO1 OUT PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1 $ three units, 7.5 uA
XPO2 OUT PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1
XPO3 OUT PB VDD VDD sg13_hv_pmos w=5u l=10u ng=1

* miller compensation
XRZ D2 DZ VSS rppd w=1u l=160u $ 41 kOhm, above 1/gm of the second stage so the zero leads
XCC DZ OUT cap_cmim w=50u l=50u $ 3.75 pF, crossover near 0.5 MHz

* wire-load estimates
CwPB PB VSS 10f
CwTAIL TAIL VSS 5f
CwD1 D1 VSS 5f
CwD2 D2 VSS 5f
CwDZ DZ VSS 3f
CwOUT OUT VSS 5f
.ends ovem_refbuf
