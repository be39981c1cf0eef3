* two npn13G2 units and a resistor, as Magic writes them
.subckt pair VDD VSS E1 E2
X0 E1 E1 VSS VSS npn13g2 nx=1
X1 E2 E2 VSS VSS npn13g2 nx=1
X2 E2 VDD VSS rppd l=10u w=0.5u b=0
X3 VSS VSS VSS VSS npn13g2 nx=1
.ends pair
