* inverter at the rated lengths
.subckt dikeep_inv_spare A Y VDD VSS
XMP Y A VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMN Y A VSS VSS sg13_hv_nmos w=0.60u l=0.60u
.ends
