.subckt ovem_refbuf VDD VSS IN OUT NBIAS

* bias
XNB1 PB NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ one NBIAS unit, 2.5 uA
XPB PB PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1 $ 2.5 uA pmos unit, wide for 0.3 V of overdrive so the buffer is alive from a 2.1 V rail

* tail
XPT1 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1 $ eight units, 20 uA, so D2 recovers fast after a start-up slew
XPT2 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XPT3 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XPT4 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XPT5 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XPT6 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XPT7 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XPT8 TAIL PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1

* input pair, IN on the mirror's output side
XPIN D2 IN TAIL VDD sg13_hv_pmos w=20u l=10u ng=2 $ 200 um2 for offset, wide for tail headroom at 3.0 V
XPFB D1 OUT TAIL VDD sg13_hv_pmos w=20u l=10u ng=2

* mirror load
XNL1a D1 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1 $ four units a side, long, so their mismatch refers little to the input
XNL1b D1 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XNL1c D1 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XNL1d D1 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XNL2a D2 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XNL2b D2 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XNL2c D2 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1
XNL2d D2 D1 VSS VSS sg13_hv_nmos w=5u l=15u ng=1

* second stage
XNO1 OUT D2 VSS VSS sg13_hv_nmos w=12u l=6u ng=2 $ twelve times a load unit's W/L for twelve times its current, short to keep D2 light
XNO2 OUT D2 VSS VSS sg13_hv_nmos w=12u l=6u ng=2
XPO1 OUT PB VDD VDD sg13_hv_pmos w=40u l=5u ng=4 $ twelve units, 30 uA, charge the pin through XRpin in about 2 us
XPO2 OUT PB VDD VDD sg13_hv_pmos w=40u l=5u ng=4
XPO3 OUT PB VDD VDD sg13_hv_pmos w=40u l=5u ng=4

* slew floor
* While VREFI slews up at start-up, D2 would fall to ground and take a microsecond to come back,
* so VREFI overshot by 15 to 20 %. XNK holds D2 just below the level of XNO and is off in operation.
XPK KG PB VDD VDD sg13_hv_pmos w=10u l=5u ng=1 $ 2.5 uA unit
XNKD KG KG KR VSS sg13_hv_nmos w=10u l=2u ng=1 $ same as XNK
XNKR KR KR VSS VSS sg13_hv_nmos w=10u l=6u ng=1 $ a fifth of the current density of XNO
XNK VDD KG D2 VSS sg13_hv_nmos w=10u l=2u ng=1 $ clamp

* miller compensation
XRZ D2 DZ VSS rppd w=1u l=160u $ 41 kOhm, above 1/gm of the second stage so the zero leads
XCC DZ OUT cap_cmim w=32u l=32u $ 1.5 pF, short slew recovery at D2
.ends ovem_refbuf
