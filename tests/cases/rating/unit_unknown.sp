* q is no engineering suffix
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.6q
