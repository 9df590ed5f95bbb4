* inverter with spaced sizes, one on a continuation line
.subckt dikeep_inv_spaced A Y VDD VSS
XMP Y A VDD VDD sg13_hv_pmos W = 1.00u
+ L = 0.50u ; rated length
XMN Y A VSS VSS sg13_hv_nmos w=0.60u l=0.60u
.ends
