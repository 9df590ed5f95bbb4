* a length that is not a number
XMN Y A VSS VSS sg13_hv_nmos w=1u l=abc
