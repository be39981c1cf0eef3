.subckt ovem VDD SENSE VSS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF OUTP OUTN
Xcore VDD VSS SENSE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF VEA VEA NBIAS RGOOD ovem_core
Xdivider VDD VSS CLK REST Q QB ovem_divider
Xsplitter VDD VSS Q PH1 PH2 ovem_splitter
Xwatch VDD VSS CLK RGOOD REST ovem_clockwatch
Xmodulator VDD VSS VEA VREF NBIAS PH1 PH2 REST OUTP OUTN ovem_modulator

* wire-load estimates
CwQ Q VSS 5f
CwQB QB VSS 5f
CwPH1 PH1 VSS 10f
CwPH2 PH2 VSS 10f
CwREST REST VSS 10f
CwRGOOD RGOOD VSS 20f
CwVEA VEA VSS 20f
CwNBIAS NBIAS VSS 30f
.ends ovem
