* dikeep_or2_gpk_1 written in the form of an extracted netlist
.subckt dikeep_or2_gpk_1 CLK A0 A1 OUT VDD VSS
X0 dyn CLK VDD VDD sg13_hv_pmos w=1u l=0.5u
X1 dyn A0 foot VSS sg13_hv_nmos w=1u l=0.6u
X2 foot A1 dyn VSS sg13_hv_nmos w=1u l=0.6u
X3 foot CLK VSS VSS sg13_hv_nmos w=0.7u l=0.6u
X4 VSS CLK foot VSS sg13_hv_nmos w=0.7u l=0.6u
X5 kx OUT VDD VDD sg13_hv_pmos w=2u l=0.5u
X6 dyn VSS kx VDD sg13_hv_pmos w=2u l=0.5u
X7 OUT dyn VDD VDD sg13_hv_pmos w=1.5u l=0.5u
X8 VDD dyn OUT VDD sg13_hv_pmos w=1.5u l=0.5u
X9 OUT dyn VSS VSS sg13_hv_nmos w=1u l=0.6u
Cw0 A0 dyn 1.4e-16
Cw1 A1 dyn 1.4e-16
Cw2 CLK dyn 2.8e-16
Cw3 OUT dyn 7e-16
Cw4 VDD dyn 1.5e-15
.ends dikeep_or2_gpk_1
