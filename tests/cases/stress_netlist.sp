* two levels of subcircuits with a continuation line and inline comments, for the stress reader
.subckt leaf A B VSS
XN1 A B mid VSS sg13_hv_nmos w=1u l=0.6u $ first
XP1 mid B A A
+ sg13_hv_pmos w=2u l=0.5u
R1 mid VSS 1k
.ends leaf
.subckt top IN OUT VSS
Xleft IN OUT VSS leaf
Xright OUT inner VSS leaf
MN2 inner IN 0 0 sg13_hv_nmos w=1u l=0.6u
.ends top
