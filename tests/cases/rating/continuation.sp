* the length sits on a continuation line after a comment
XMN Y A VSS VSS sg13_hv_nmos
* size below
+ w=1.0u ; width
+ l=0.59u
XMP Y A VDD VDD sg13_hv_pmos w=1.0u
+ l=0.50u
