* a continuation before any statement
+ w=1u l=0.6u
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.6u
