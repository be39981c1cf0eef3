.subckt ovem_clockwatch VDD VSS CLK RGOOD REST

* clock buffer
XPb1 ckb CLK VDD VDD sg13_hv_pmos w=1u l=0.5u $ light load on the clock pin
XNb1 ckb CLK VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XPb2 ck ckb VDD VDD sg13_hv_pmos w=2u l=0.5u $ drives ten transmission gates
XNb2 ck ckb VSS VSS sg13_hv_nmos w=1.2u l=0.6u

* hold nodes, recharged by clock high and by clock low
XPhi high ckb VDD VDD sg13_hv_pmos w=1u l=0.5u $ refills within a few ns
XPlo low ck VDD VDD sg13_hv_pmos w=1u l=0.5u
XChi high VSS cap_cmim w=17.8u l=17.8u $ 0.48 pF, about 0.4 us to the nand threshold
XClo low VSS cap_cmim w=17.8u l=17.8u
* the sinks have their gates on the rail, so the cell needs no bias pin. Their current stays within
* 10% over the corners, because the higher threshold at -40 C offsets the mobility.
XNhi high VDD VSS VSS sg13_hv_nmos w=0.3u l=40u $ about 2.3 uA
XNlo low VDD VSS VSS sg13_hv_nmos w=0.3u l=40u

* hold while idle or before rgood
XPc1 waiting high VDD VDD sg13_hv_pmos w=1u l=0.5u
XPc2 waiting low VDD VDD sg13_hv_pmos w=1u l=0.5u
XPc3 waiting RGOOD VDD VDD sg13_hv_pmos w=1u l=0.5u
XNc1 waiting high cx1 VSS sg13_hv_nmos w=1.8u l=0.6u
XNc2 cx1 low cx2 VSS sg13_hv_nmos w=1.8u l=0.6u
XNc3 cx2 RGOOD VSS VSS sg13_hv_nmos w=1.8u l=0.6u
XPc4 holdb waiting VDD VDD sg13_hv_pmos w=1u l=0.5u $ squares the slow edge
XNc4 holdb waiting VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XPc5 hold holdb VDD VDD sg13_hv_pmos w=2u l=0.5u $ fast copy for the nor stages
XNc5 hold holdb VSS VSS sg13_hv_nmos w=1.2u l=0.6u

* release after five latch stages, the last one open while the clock is low
* a stage inverts, so the nor stages clear to 0 and the nand stages to 1
XPt1 x1 ck VSS VDD sg13_hv_pmos w=1u l=0.5u $ stage 1, open while clock low
XNt1 x1 ckb VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XPf1 x1 ckb f1 VDD sg13_hv_pmos w=1u l=0.5u
XNf1 x1 ck f1 VSS sg13_hv_nmos w=0.6u l=0.6u
XPo1a o1x x1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XPo1b o1 hold o1x VDD sg13_hv_pmos w=2u l=0.5u
XNo1a o1 x1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XNo1b o1 hold VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XPi1 f1 o1 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNi1 f1 o1 VSS VSS sg13_hv_nmos w=0.6u l=0.6u

XPt2 x2 ckb o1 VDD sg13_hv_pmos w=1u l=0.5u $ stage 2, open while clock high
XNt2 x2 ck o1 VSS sg13_hv_nmos w=0.6u l=0.6u
XPf2 x2 ck f2 VDD sg13_hv_pmos w=1u l=0.5u
XNf2 x2 ckb f2 VSS sg13_hv_nmos w=0.6u l=0.6u
XPo2a o2 x2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XPo2b o2 holdb VDD VDD sg13_hv_pmos w=1u l=0.5u
XNo2a o2 x2 o2x VSS sg13_hv_nmos w=1.2u l=0.6u
XNo2b o2x holdb VSS VSS sg13_hv_nmos w=1.2u l=0.6u
XPi2 f2 o2 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNi2 f2 o2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u

XPt3 x3 ck o2 VDD sg13_hv_pmos w=1u l=0.5u $ stage 3, open while clock low
XNt3 x3 ckb o2 VSS sg13_hv_nmos w=0.6u l=0.6u
XPf3 x3 ckb f3 VDD sg13_hv_pmos w=1u l=0.5u
XNf3 x3 ck f3 VSS sg13_hv_nmos w=0.6u l=0.6u
XPo3a o3x x3 VDD VDD sg13_hv_pmos w=2u l=0.5u
XPo3b o3 hold o3x VDD sg13_hv_pmos w=2u l=0.5u
XNo3a o3 x3 VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XNo3b o3 hold VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XPi3 f3 o3 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNi3 f3 o3 VSS VSS sg13_hv_nmos w=0.6u l=0.6u

XPt4 x4 ckb o3 VDD sg13_hv_pmos w=1u l=0.5u $ stage 4, open while clock high
XNt4 x4 ck o3 VSS sg13_hv_nmos w=0.6u l=0.6u
XPf4 x4 ck f4 VDD sg13_hv_pmos w=1u l=0.5u
XNf4 x4 ckb f4 VSS sg13_hv_nmos w=0.6u l=0.6u
XPo4a o4 x4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XPo4b o4 holdb VDD VDD sg13_hv_pmos w=1u l=0.5u
XNo4a o4 x4 o4x VSS sg13_hv_nmos w=1.2u l=0.6u
XNo4b o4x holdb VSS VSS sg13_hv_nmos w=1.2u l=0.6u
XPi4 f4 o4 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNi4 f4 o4 VSS VSS sg13_hv_nmos w=0.6u l=0.6u

XPt5 x5 ck o4 VDD sg13_hv_pmos w=1u l=0.5u $ stage 5, open while clock low
XNt5 x5 ckb o4 VSS sg13_hv_nmos w=0.6u l=0.6u
XPf5 x5 ckb f5 VDD sg13_hv_pmos w=1u l=0.5u
XNf5 x5 ck f5 VSS sg13_hv_nmos w=0.6u l=0.6u
XPo5a o5x x5 VDD VDD sg13_hv_pmos w=2u l=0.5u
XPo5b o5 hold o5x VDD sg13_hv_pmos w=2u l=0.5u
XNo5a o5 x5 VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XNo5b o5 hold VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XPi5 f5 o5 VDD VDD sg13_hv_pmos w=1u l=0.5u
XNi5 f5 o5 VSS VSS sg13_hv_nmos w=0.6u l=0.6u

* output
XPr REST o5 VDD VDD sg13_hv_pmos w=5u l=0.5u $ drives the leg drivers and the divider
XNr REST o5 VSS VSS sg13_hv_nmos w=3u l=0.6u

* wire-load estimates
CwCLK CLK VSS 5f
Cwckb ckb VSS 5f
Cwck ck VSS 5f
Cwhigh high VSS 3f
Cwlow low VSS 3f
Cwwaiting waiting VSS 2f
Cwholdb holdb VSS 3f
Cwhold hold VSS 3f
Cwo1 o1 VSS 2f
Cwo2 o2 VSS 2f
Cwo3 o3 VSS 2f
Cwo4 o4 VSS 2f
Cwo5 o5 VSS 2f
.ends ovem_clockwatch
