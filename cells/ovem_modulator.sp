.subckt ovem_modulator VDD VSS VEA VREF NBIAS PH1 PH2 REST OUTP OUTN

* source follower
XNfollow VDD VEA VAMP VSS sg13_hv_nmos w=84u l=0.6u ng=14 $ 0.70 V at 1.6 V with the sink and the primary load

* carrier limit, a level from VREF
Xclamp VDD VSS VAMP VREF VEA NBIAS ovem_clamp

* follower sink, 32 units of 2.5 uA
XNsink0 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u $ mirror unit of the bias diode
XNsink1 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink2 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink3 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink4 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink5 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink6 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink7 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink8 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink9 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink10 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink11 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink12 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink13 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink14 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink15 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink16 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink17 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink18 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink19 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink20 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink21 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink22 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink23 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink24 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink25 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink26 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink27 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink28 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink29 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink30 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u
XNsink31 VAMP NBIAS VSS VSS sg13_hv_nmos w=4u l=4u

* reservoir for the edge current
* each edge charges the secondary load capacitance through the leakage inductance; fed from the
* follower alone, the primary voltage rings back through zero a few ns after the edge. The current
* that the leakage returns after the edge lifts VAMP, and the primary's overshoot with it, while the
* follower can only source.
XCamp1 VAMP VSS cap_cmim w=115u l=115u $ 40 pF in two, keeps the ringing clear of zero and the edge overshoot near 0.2 V
XCamp2 VAMP VSS cap_cmim w=115u l=115u

* leg gate drivers
* each nor2 turns its switch on through two series pmos and off through one nmos, so a switch
* turns off before the other switch of its leg turns on, in both phases
XPhpa hpx PH2 VDD VDD sg13_hv_pmos w=4u l=0.5u $ series pull-up, slower turn-on
XPhpb gatehp REST hpx VDD sg13_hv_pmos w=4u l=0.5u
XNhpa gatehp PH2 VSS VSS sg13_hv_nmos w=3u l=0.6u $ fast turn-off
XNhpb gatehp REST VSS VSS sg13_hv_nmos w=3u l=0.6u $ rest pull-down
XPlpa lpx PH1 VDD VDD sg13_hv_pmos w=4u l=0.5u $ same nor2 in all four drivers
XPlpb gatelp REST lpx VDD sg13_hv_pmos w=4u l=0.5u
XNlpa gatelp PH1 VSS VSS sg13_hv_nmos w=3u l=0.6u
XNlpb gatelp REST VSS VSS sg13_hv_nmos w=3u l=0.6u
XPhna hnx PH1 VDD VDD sg13_hv_pmos w=4u l=0.5u
XPhnb gatehn REST hnx VDD sg13_hv_pmos w=4u l=0.5u
XNhna gatehn PH1 VSS VSS sg13_hv_nmos w=3u l=0.6u
XNhnb gatehn REST VSS VSS sg13_hv_nmos w=3u l=0.6u
XPlna lnx PH2 VDD VDD sg13_hv_pmos w=4u l=0.5u
XPlnb gateln REST lnx VDD sg13_hv_pmos w=4u l=0.5u
XNlna gateln PH2 VSS VSS sg13_hv_nmos w=3u l=0.6u
XNlnb gateln REST VSS VSS sg13_hv_nmos w=3u l=0.6u

* high side pmos gates
XPhpi gatehpb gatehp VDD VDD sg13_hv_pmos w=4u l=0.5u
XNhpi gatehpb gatehp VSS VSS sg13_hv_nmos w=2u l=0.6u
XPhni gatehnb gatehn VDD VDD sg13_hv_pmos w=4u l=0.5u
XNhni gatehnb gatehn VSS VSS sg13_hv_nmos w=2u l=0.6u

* legs
* the pmos half of each high side carries the ringing current back into VAMP. Near a 1.55 V
* carrier the nmos half has too little gate drive to do it, and the released output rang above
* the rail at ss_cold.
XNhighp VAMP gatehp OUTP VSS sg13_hv_nmos w=40u l=0.6u ng=8 $ with the pmos, about 85 ohm at 1.2 V and 115 ohm at 1.55 V
XPhighp VAMP gatehpb OUTP VDD sg13_hv_pmos w=24u l=0.5u ng=4 $ conducts above about 1 V
XNlowp OUTP gatelp VSS VSS sg13_hv_nmos w=22u l=0.6u ng=4 $ about 85 ohm with the full rail on the gate
XNhighn VAMP gatehn OUTN VSS sg13_hv_nmos w=40u l=0.6u ng=8 $ same as the OUTP high side
XPhighn VAMP gatehnb OUTN VDD sg13_hv_pmos w=24u l=0.5u ng=4
XNlown OUTN gateln VSS VSS sg13_hv_nmos w=22u l=0.6u ng=4 $ same as the OUTP low side

* rest discharge paths
* about 1.5 kOhm a side, so with every switch off the magnetizing current decays with a time constant
* near 0.45 us. Both paths return to VAMP: the stored current leaves one end and comes back into the other,
* so VAMP carries none of it, and both ends stay within about 0.6 V of VAMP instead of one going a diode
* drop below ground.
XRrestp OUTP restp VSS rppd w=2u l=7.5u
XNrestp restp REST VAMP VSS sg13_hv_nmos w=24u l=0.6u ng=4 $ wide, its source sits at VAMP and loses gate drive to the body effect
XRrestn OUTN restn VSS rppd w=2u l=7.5u
XNrestn restn REST VAMP VSS sg13_hv_nmos w=24u l=0.6u ng=4

* wire-load estimates
CwVAMP VAMP VSS 30f
Cwgatehp gatehp VSS 5f
Cwgatehn gatehn VSS 5f
Cwgatelp gatelp VSS 5f
Cwgateln gateln VSS 5f
Cwgatehpb gatehpb VSS 5f
Cwgatehnb gatehnb VSS 5f
CwOUTP OUTP VSS 20f
CwOUTN OUTN VSS 20f
Cwrestp restp VSS 2f
Cwrestn restn VSS 2f
.ends ovem_modulator
