* lengths through .param, the second one short
.param lmin=0.60u lshort={lmin - 10n}
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l={lmin}
XMN2 Y A VSS VSS sg13_hv_nmos w=1.0u l=lshort
