.subckt ovem_clockwatch VDD VSS CLK REST

* clock buffer
XPb1 ckb CLK VDD VDD sg13_hv_pmos w=1.25u l=0.45u $ half unit, light load on the clock pin
XNb1 ckb CLK VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ half unit
XPb2 ck ckb VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ unit inverter
XNb2 ck ckb VSS VSS sg13_hv_nmos w=1u l=0.45u $ unit inverter

* hold nodes, recharged by clock high and by clock low
XPhi high ckb VDD VDD sg13_hv_pmos w=1u l=0.45u $ refills 1 pF within a few ns
XPlo low ck VDD VDD sg13_hv_pmos w=1u l=0.45u $ refills 1 pF within a few ns
XChi high VSS cap_cmim w=26u l=26u $ 1 pF, sets the 1 us timeout with the sink
XClo low VSS cap_cmim w=26u l=26u $ 1 pF
* the sinks have their gates on the rail so that the cell needs no bias pin; about 2 uA each
XNhi high VDD VSS VSS sg13_hv_nmos w=0.3u l=50u $ weak long-channel sink
XNlo low VDD VSS VSS sg13_hv_nmos w=0.3u l=50u $ weak long-channel sink

* rest when either node has decayed
XPn1 idle high VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XPn2 idle low VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XNn1 idle high nx VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNn2 nx low VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XPo1 idleb idle VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ unit inverter squares the slow edge
XNo1 idleb idle VSS VSS sg13_hv_nmos w=1u l=0.45u $ unit inverter
XPo2 REST idleb VDD VDD sg13_hv_pmos w=5u l=0.45u $ drives the modulator rest inputs
XNo2 REST idleb VSS VSS sg13_hv_nmos w=2u l=0.45u $ drives the modulator rest inputs

* wire-load estimates
CwCLK CLK VSS 5f
Cwckb ckb VSS 2f
Cwck ck VSS 3f
Cwhigh high VSS 5f
Cwlow low VSS 5f
Cwidle idle VSS 2f
Cwidleb idleb VSS 2f
.ends ovem_clockwatch
