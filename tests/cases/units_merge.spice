* npn13G2 units in two subcircuits: three on one set of nets, one on another, and in the second
* subcircuit two units on the same nets as the first group
.subckt first VDD VSS e1 e2
X0 e1 e1 VSS VSS npn13g2 nx=1 selft=0
X1 e1 e1 VSS VSS npn13g2 nx=1 selft=0
X2 e2 e2 VSS VSS npn13g2 nx=1 selft=0
X3 e1  e1 VSS VSS npn13g2 nx=1 selft=0
X4 e1 VDD VSS rppd l=10u w=0.5u b=0
.ends first
.subckt second VDD VSS e1
X0 e1 e1 VSS VSS npn13g2 nx=1 selft=0
X1 e1 e1 VSS VSS npn13g2 nx=1 selft=0
.ends second
