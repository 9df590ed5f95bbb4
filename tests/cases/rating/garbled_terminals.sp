* three terminals
XMN Y A VSS sg13_hv_nmos w=1u l=0.6u
