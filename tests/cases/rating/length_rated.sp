* rated lengths, schematic and cdl forms
.subckt rated_inv A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.60u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=2.0u l=0.50u ng=1 m=1
MN0 Y A VSS VSS sg13_hv_nmos w=1u l=6e-07
MP0 Y A VDD VDD SG13_HV_PMOS W = 2u L = 5e-07
.ends rated_inv
