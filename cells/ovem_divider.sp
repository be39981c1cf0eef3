.subckt ovem_divider VDD VSS CLK Q QB

* clock buffer
XPbuf1 ckbar CLK VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ p/n 2.5 for equal rise and fall
XNbuf1 ckbar CLK VSS VSS sg13_hv_nmos w=1u l=0.45u $ light load on the clock pin
XPbuf2 ck ckbar VDD VDD sg13_hv_pmos w=5u l=0.45u $ drives the slave gates
XNbuf2 ck ckbar VSS VSS sg13_hv_nmos w=2u l=0.45u $ drives the slave gates

* master, open while ck is low
XPm1a m1 lqb VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit, one pmos against two series nmos
XPm1b m1 ckbar VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XNm1a m1 lqb m1x VSS sg13_hv_nmos w=2u l=0.45u $ series pair at twice the inverter width
XNm1b m1x ckbar VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XPm2a m2 lq VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XPm2b m2 ckbar VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XNm2a m2 lq m2x VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNm2b m2x ckbar VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XPmqa mq m1 VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand, same as the input nand
XPmqb mq mqb VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand
XNmqa mq m1 mqx VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNmqb mqx mqb VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XPmba mqb m2 VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand
XPmbb mqb mq VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand
XNmba mqb m2 mbx VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNmbb mbx mq VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair

* slave, open while ck is high
XPs1a s1 mq VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XPs1b s1 ck VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XNs1a s1 mq s1x VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNs1b s1x ck VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XPs2a s2 mqb VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XPs2b s2 ck VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ nand2 unit
XNs2a s2 mqb s2x VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNs2b s2x ck VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XPlqa lq s1 VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand
XPlqb lq lqb VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand
XNlqa lq s1 lqx VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNlqb lqx lqb VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XPlba lqb s2 VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand
XPlbb lqb lq VDD VDD sg13_hv_pmos w=2.5u l=0.45u $ latch nand
XNlba lqb s2 lbx VSS sg13_hv_nmos w=2u l=0.45u $ series pair
XNlbb lbx lq VSS VSS sg13_hv_nmos w=2u l=0.45u $ series pair

* output inverters
* each latch node drives one output inverter, so the load outside on Q or QB does not skew the latch
XPq Q lqb VDD VDD sg13_hv_pmos w=5u l=0.45u $ drives the splitter input and wire
XNq Q lqb VSS VSS sg13_hv_nmos w=2u l=0.45u $ drives the splitter input and wire
XPqb QB lq VDD VDD sg13_hv_pmos w=5u l=0.45u $ same as the Q inverter
XNqb QB lq VSS VSS sg13_hv_nmos w=2u l=0.45u $ same as the Q inverter

* wire-load estimates
CwCLK CLK VSS 5f
Cwckbar ckbar VSS 3f
Cwck ck VSS 5f
Cwm1 m1 VSS 2f
Cwm2 m2 VSS 2f
Cwmq mq VSS 3f
Cwmqb mqb VSS 3f
Cws1 s1 VSS 2f
Cws2 s2 VSS 2f
Cwlq lq VSS 3f
Cwlqb lqb VSS 3f
.ends ovem_divider
