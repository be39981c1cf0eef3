.subckt ovem_core VDD VSS SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF VEA FB NBIAS RGOOD
Xbandgap VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VBG NBIAS ovem_bandgap
Xbuffer VDD VSS VBG VREFI NBIAS ovem_refbuf
Xrefgood VDD VSS VBG VREFI NBIAS RGOOD ovem_refgood

* pin isolation, outside the buffer loop
XRpin VREFI VREF VSS rppd w=1u l=76u

* FB is joined to VEA one level up, so that a probe can open the loop there
Xnetwork SENSE VREFI INP INN FB VSS ovem_network
Xamplifier VDD VSS INP INN VEA NBIAS ovem_ea
.ends ovem_core
