.subckt ovem_divider VDD VSS CLK REST Q QB

* clock buffer
XPbuf1 ckbar CLK VDD VDD sg13_hv_pmos w=2u l=0.5u $ light load on the clock pin
XNbuf1 ckbar CLK VSS VSS sg13_hv_nmos w=1u l=0.6u
XPbuf2 ck ckbar VDD VDD sg13_hv_pmos w=4u l=0.5u $ drives the slave gates
XNbuf2 ck ckbar VSS VSS sg13_hv_nmos w=2u l=0.6u

* clear
* REST holds mq and lqb high, so Q is low and the master already holds the next state. Released
* while the clock is low, the divider toggles on the next rising edge.
XPrest restb REST VDD VDD sg13_hv_pmos w=2u l=0.5u
XNrest restb REST VSS VSS sg13_hv_nmos w=1u l=0.6u

* master, open while ck is low
* the third input is REST on one side of each pair and a dummy tied on the other, for equal delay
XPm1a m1 lqb VDD VDD sg13_hv_pmos w=2u l=0.5u $ nand2 unit
XPm1b m1 ckbar VDD VDD sg13_hv_pmos w=2u l=0.5u
XNm1a m1 lqb m1x1 VSS sg13_hv_nmos w=2u l=0.6u $ series pair
XNm1b m1x1 ckbar VSS VSS sg13_hv_nmos w=2u l=0.6u
XPm2a m2 lq VDD VDD sg13_hv_pmos w=2u l=0.5u
XPm2b m2 ckbar VDD VDD sg13_hv_pmos w=2u l=0.5u
XNm2a m2 lq m2x1 VSS sg13_hv_nmos w=2u l=0.6u
XNm2b m2x1 ckbar VSS VSS sg13_hv_nmos w=2u l=0.6u
XPmqa mq m1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XPmqb mq mqb VDD VDD sg13_hv_pmos w=2u l=0.5u
XPmqc mq restb VDD VDD sg13_hv_pmos w=2u l=0.5u $ nand3, pmos against three series nmos
XNmqa mq m1 mqx1 VSS sg13_hv_nmos w=3u l=0.6u $ three in series at three units
XNmqb mqx1 mqb mqx2 VSS sg13_hv_nmos w=3u l=0.6u
XNmqc mqx2 restb VSS VSS sg13_hv_nmos w=3u l=0.6u
XPmba mqb m2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XPmbb mqb mq VDD VDD sg13_hv_pmos w=2u l=0.5u
XPmbc mqb VDD VDD VDD sg13_hv_pmos w=2u l=0.5u $ dummy input
XNmba mqb m2 mbx1 VSS sg13_hv_nmos w=3u l=0.6u
XNmbb mbx1 mq mbx2 VSS sg13_hv_nmos w=3u l=0.6u
XNmbc mbx2 VDD VSS VSS sg13_hv_nmos w=3u l=0.6u

* slave, open while ck is high
XPs1a s1 mq VDD VDD sg13_hv_pmos w=2u l=0.5u
XPs1b s1 ck VDD VDD sg13_hv_pmos w=2u l=0.5u
XPs1c s1 restb VDD VDD sg13_hv_pmos w=2u l=0.5u
XNs1a s1 mq s1x1 VSS sg13_hv_nmos w=3u l=0.6u
XNs1b s1x1 ck s1x2 VSS sg13_hv_nmos w=3u l=0.6u
XNs1c s1x2 restb VSS VSS sg13_hv_nmos w=3u l=0.6u
XPs2a s2 mqb VDD VDD sg13_hv_pmos w=2u l=0.5u
XPs2b s2 ck VDD VDD sg13_hv_pmos w=2u l=0.5u
XPs2c s2 VDD VDD VDD sg13_hv_pmos w=2u l=0.5u
XNs2a s2 mqb s2x1 VSS sg13_hv_nmos w=3u l=0.6u
XNs2b s2x1 ck s2x2 VSS sg13_hv_nmos w=3u l=0.6u
XNs2c s2x2 VDD VSS VSS sg13_hv_nmos w=3u l=0.6u
XPlqa lq s1 VDD VDD sg13_hv_pmos w=2u l=0.5u
XPlqb lq lqb VDD VDD sg13_hv_pmos w=2u l=0.5u
XPlqc lq VDD VDD VDD sg13_hv_pmos w=2u l=0.5u
XNlqa lq s1 lqx1 VSS sg13_hv_nmos w=3u l=0.6u
XNlqb lqx1 lqb lqx2 VSS sg13_hv_nmos w=3u l=0.6u
XNlqc lqx2 VDD VSS VSS sg13_hv_nmos w=3u l=0.6u
XPlba lqb s2 VDD VDD sg13_hv_pmos w=2u l=0.5u
XPlbb lqb lq VDD VDD sg13_hv_pmos w=2u l=0.5u
XPlbc lqb restb VDD VDD sg13_hv_pmos w=2u l=0.5u
XNlba lqb s2 lbx1 VSS sg13_hv_nmos w=3u l=0.6u
XNlbb lbx1 lq lbx2 VSS sg13_hv_nmos w=3u l=0.6u
XNlbc lbx2 restb VSS VSS sg13_hv_nmos w=3u l=0.6u

* output inverters
XPq Q lqb VDD VDD sg13_hv_pmos w=4u l=0.5u $ drives the splitter input and wire
XNq Q lqb VSS VSS sg13_hv_nmos w=2u l=0.6u
XPqb QB lq VDD VDD sg13_hv_pmos w=4u l=0.5u $ same load as the Q inverter
XNqb QB lq VSS VSS sg13_hv_nmos w=2u l=0.6u

* wire-load estimates
CwCLK CLK VSS 5f
Cwckbar ckbar VSS 3f
Cwck ck VSS 5f
Cwrestb restb VSS 5f
Cwm1 m1 VSS 2f
Cwm2 m2 VSS 2f
Cwmq mq VSS 3f
Cwmqb mqb VSS 3f
Cws1 s1 VSS 2f
Cws2 s2 VSS 2f
Cwlq lq VSS 3f
Cwlqb lqb VSS 3f
.ends ovem_divider
