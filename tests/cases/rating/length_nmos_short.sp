* nmos just under its rated length
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.59u
