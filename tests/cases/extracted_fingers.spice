* MOS fingers as Magic writes them: three fingers of one device, one of them drawn with source and drain
* swapped, a finger of another width on the same nets, and a device of one finger
.subckt fingers VDD VSS a b g
X0 a g b VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u
X1 b g a VSS sg13_hv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u
X2 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1.5p ps=5u w=2u l=1u
X3 a g b VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=1u
X4 VDD g a VDD sg13_hv_pmos ad=2p pd=6u as=2p ps=6u w=2u l=1u
X5 a a VSS VSS npn13g2 nx=1
.ends fingers
