.subckt ovem_modulator VDD VSS VEA NBIAS PH1 PH2 REST OUTP OUTN

* source follower
XNfollow VDD VEA VAMP VSS sg13_hv_nmos w=36u l=0.45u ng=6 $ sets 0.7 V at 1.6 V with the sink and the primary load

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
* follower alone, the primary voltage rings back through zero a few ns after the edge
XCamp VAMP VSS cap_cmim w=115u l=115u $ 20 pF, keeps the ringing 0.15 V clear of zero

* rest inverter
XPrest restb REST VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ unit inverter
XNrest restb REST VSS VSS sg13_hv_nmos w=1u l=0.45u $ unit inverter

* leg gate drivers
* each driver turns its switch on through a weak pull-up and off through a strong pull-down, which
* keeps a short dead time between the high and low side of a leg in both phases
XPhp1 hpx PH2 VDD VDD sg13_hv_pmos w=2u l=0.45u $ series pull-up, slow turn-on
XPhp2 gatehp REST hpx VDD sg13_hv_pmos w=2u l=0.45u $ series pull-up
XNhp1 gatehp PH2 VSS VSS sg13_hv_nmos w=3u l=0.45u $ fast turn-off
XNhp2 gatehp REST VSS VSS sg13_hv_nmos w=2u l=0.45u $ rest pull-down
XPhn1 hnx PH1 VDD VDD sg13_hv_pmos w=2u l=0.45u $ same as the OUTP high side driver
XPhn2 gatehn REST hnx VDD sg13_hv_pmos w=2u l=0.45u $ same as the OUTP high side driver
XNhn1 gatehn PH1 VSS VSS sg13_hv_nmos w=3u l=0.45u $ same as the OUTP high side driver
XNhn2 gatehn REST VSS VSS sg13_hv_nmos w=2u l=0.45u $ same as the OUTP high side driver
XPlp1 gatelp PH1 VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ weak pull-up, slow turn-on
XPlp2 gatelp restb VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ rest pull-up
XNlp1 gatelp PH1 lpx VSS sg13_hv_nmos w=3u l=0.45u $ series pull-down, fast turn-off
XNlp2 lpx restb VSS VSS sg13_hv_nmos w=3u l=0.45u $ series pull-down
XPln1 gateln PH2 VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ same as the OUTP low side driver
XPln2 gateln restb VDD VDD sg13_hv_pmos w=0.5u l=0.45u $ same as the OUTP low side driver
XNln1 gateln PH2 lnx VSS sg13_hv_nmos w=3u l=0.45u $ same as the OUTP low side driver
XNln2 lnx restb VSS VSS sg13_hv_nmos w=3u l=0.45u $ same as the OUTP low side driver

* legs
XNhighp VAMP gatehp OUTP VSS sg13_hv_nmos w=30u l=0.45u ng=6 $ about 50 ohm at 1.8 V of gate drive
XNlowp OUTP gatelp VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ about 60 ohm with the full rail on the gate
XNhighn VAMP gatehn OUTN VSS sg13_hv_nmos w=30u l=0.45u ng=6 $ same as the OUTP high side
XNlown OUTN gateln VSS VSS sg13_hv_nmos w=16u l=0.45u ng=4 $ same as the OUTP low side

* wire-load estimates
CwVAMP VAMP VSS 30f
Cwrestb restb VSS 3f
Cwgatehp gatehp VSS 5f
Cwgatehn gatehn VSS 5f
Cwgatelp gatelp VSS 5f
Cwgateln gateln VSS 5f
CwOUTP OUTP VSS 20f
CwOUTN OUTN VSS 20f
.ends ovem_modulator
