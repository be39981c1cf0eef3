* stand-in for ovem in the clock-stop deck at phase 0: REST rises a set time after each stop's last
* edge and falls 0.5 us after the restart, the legs run while REST is low, and each stop has a dip
.subckt ovem VDD SENSE VSS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF OUTP OUTN
Vrest rest VSS pwl(0 3.3 0.9u 3.3 0.91u 0
+ {3.2u+t1-5n} 0 {3.2u+t1+5n} 3.3 4.825u 3.3 4.835u 0
+ {5.575u+t2-5n} 0 {5.575u+t2+5n} 3.3 8.2u 3.3 8.21u 0
+ {8.95u+t3-5n} 0 {8.95u+t3+5n} 3.3 13.575u 3.3 13.585u 0
+ {14.325u+t4-5n} 0 {14.325u+t4+5n} 3.3 24.95u 3.3 24.96u 0)
Vdipp dipp VSS pwl(0 0 {3.25u+t1} 0 {3.26u+t1} {p1} {3.35u+t1} {p1} {3.36u+t1} 0
+ {5.625u+t2} 0 {5.635u+t2} {p2} {5.725u+t2} {p2} {5.735u+t2} 0
+ {9.0u+t3} 0 {9.01u+t3} {p3} {9.1u+t3} {p3} {9.11u+t3} 0
+ {14.375u+t4} 0 {14.385u+t4} {p4} {14.475u+t4} {p4} {14.485u+t4} 0)
Vdipn dipn VSS pwl(0 0 {3.25u+t1} 0 {3.26u+t1} {n1} {3.35u+t1} {n1} {3.36u+t1} 0
+ {5.625u+t2} 0 {5.635u+t2} {n2} {5.725u+t2} {n2} {5.735u+t2} 0
+ {9.0u+t3} 0 {9.01u+t3} {n3} {9.1u+t3} {n3} {9.11u+t3} 0
+ {14.375u+t4} 0 {14.385u+t4} {n4} {14.475u+t4} {n4} {14.485u+t4} 0)
Bp OUTP VSS v=(1 - v(rest)/3.3)*0.7*v(CLK)/3.3 + v(dipp)
Bn OUTN VSS v=(1 - v(rest)/3.3)*0.7*(1 - v(CLK)/3.3) + v(dipn)
Rsense SENSE VSS 1meg
Rref VREF VSS 1meg
Xmodulator VDD VSS standin_modulator
.ends ovem

.subckt standin_modulator VDD VSS
Vamp vamp VSS 1.5
.ends standin_modulator
