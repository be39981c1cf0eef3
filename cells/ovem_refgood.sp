.subckt ovem_refgood VDD VSS VBG VREFI NBIAS RGOOD

* bias
XNB PBR NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ one NBIAS unit, 2.5 uA
XPB PBR PBR VDD VDD sg13_hv_pmos w=10u l=5u ng=1 $ 2.5 uA pmos unit

* upper edge, high while VREFI is below VBG plus about 25 mV
* the 2:1 pair sets the edge at n VT ln 2 in weak inversion, six sigma of the pair's own offset
XTA TA PBR VDD VDD sg13_hv_pmos w=5u l=5u ng=1 $ 1.25 uA tail
XA1a OA VREFI TA TA sg13_hv_pmos w=10u l=2u ng=1 $ two units against one
XA1b OA VREFI TA TA sg13_hv_pmos w=10u l=2u ng=1
XA2 DA VBG TA TA sg13_hv_pmos w=10u l=2u ng=1
XMA2 DA DA VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ mirror, long for offset
XMA1 OA DA VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* lower edge, high while VREFI is above VBG less about 25 mV
XTB TB PBR VDD VDD sg13_hv_pmos w=5u l=5u ng=1 $ 1.25 uA tail
XB1 DB VREFI TB TB sg13_hv_pmos w=10u l=2u ng=1
XB2a OB VBG TB TB sg13_hv_pmos w=10u l=2u ng=1 $ two units against one
XB2b OB VBG TB TB sg13_hv_pmos w=10u l=2u ng=1
XMB2 DB DB VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMB1 OB DB VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* rail against VBG, high above about 2.84 V
XRD0 VDD RD1 VSS rppd w=0.5u l=104u $ seven units over four, the network's unit
XRD1 RD1 RD2 VSS rppd w=0.5u l=104u
XRD2 RD2 RD3 VSS rppd w=0.5u l=104u
XRD3 RD3 RD4 VSS rppd w=0.5u l=104u
XRD4 RD4 RD5 VSS rppd w=0.5u l=104u
XRD5 RD5 RD6 VSS rppd w=0.5u l=104u
XRD6 RD6 VDIV VSS rppd w=0.5u l=104u
XRD7 VDIV RD8 VSS rppd w=0.5u l=104u
XRD8 RD8 RD9 VSS rppd w=0.5u l=104u
XRD9 RD9 RD10 VSS rppd w=0.5u l=104u
XRD10 RD10 VSS VSS rppd w=0.5u l=104u
XTC TC PBR VDD VDD sg13_hv_pmos w=5u l=5u ng=1 $ 1.25 uA tail
XC1 DC VDIV TC TC sg13_hv_pmos w=10u l=2u ng=1
XC2 OC VBG TC TC sg13_hv_pmos w=10u l=2u ng=1
XMC2 DC DC VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMC1 OC DC VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* headroom, low below about 2.2 V
* Below about 2.2 V the loop is out of regulation and VBG falls faster than the divided rail, so the
* comparison above passes again. Two pmos diodes and one nmos threshold keep the flag low there.
XS1 S1 S1 VDD VDD sg13_hv_pmos w=10u l=2u ng=1 $ diode stack, wide so the trip follows the thresholds
XS2 SY SY S1 S1 sg13_hv_pmos w=10u l=2u ng=1
XSN SY NBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1 $ 2.5 uA sink
XSL YB PBR VDD VDD sg13_hv_pmos w=2u l=5u ng=1 $ 0.5 uA load
XSD YB SY VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ pulls YB low once SY passes its threshold

* level restore, the pair outputs swing only to their tail
XGA OAB OA VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XLA OAB PBR VDD VDD sg13_hv_pmos w=2u l=5u ng=1 $ 0.5 uA load
XGB OBB OB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XLB OBB PBR VDD VDD sg13_hv_pmos w=2u l=5u ng=1
XGC OCB OC VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XLC OCB PBR VDD VDD sg13_hv_pmos w=2u l=5u ng=1

* qualification timer, 4.5 us at ff_hot to 10 us at ss_cold from the last clear to the trip point
XQP QC PBR VDD VDD sg13_hv_pmos w=2u l=5u ng=1 $ 0.5 uA charge
XQNa QC OAB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 $ any one clears it in a few ns
XQNb QC OBB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XQNc QC OCB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XQNd QC YB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XQCAP QC VSS cap_cmim w=31.6u l=31.6u $ 1.5 pF

* schmitt trigger and output
XTP1 TP QC VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XTP2 SB QC TP VDD sg13_hv_pmos w=2u l=0.5u ng=1
XTN1 TN QC VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XTN2 SB QC TN VSS sg13_hv_nmos w=1u l=0.6u ng=1
XTP3 TP SB VSS VDD sg13_hv_pmos w=1u l=0.5u ng=1 $ feedback sets the hysteresis
XTN3 TN SB VDD VSS sg13_hv_nmos w=1u l=0.6u ng=1
* The pull-up draws its current from two bias units, so it stays off until the bias runs. SB lags the rail
* until about 0.65 V, and without them XOP pulled RGOOD up with the rail in that time.
XOSa OS PBR VDD VDD sg13_hv_pmos w=10u l=5u ng=1 $ 5 uA, rise in about 0.2 us
XOSb OS PBR VDD VDD sg13_hv_pmos w=10u l=5u ng=1
XOP RGOOD SB OS VDD sg13_hv_pmos w=2u l=0.5u ng=1
XON RGOOD SB VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1
XOCAP RGOOD VSS cap_cmim w=14.1u l=14.1u $ 0.3 pF, holds the kick from SB's snap to a few percent
.ends ovem_refgood
