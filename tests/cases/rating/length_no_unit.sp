* a plain number is metres, so this is 0.6 m
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.6
