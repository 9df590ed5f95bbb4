* 2-input domino or, grounded pmos keeper
.subckt dikeep_or2_gpk_1 CLK A0 A1 OUT VDD VSS

* precharge and pull-down
XMPRE DYN CLK VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMA0 DYN A0 FOOT VSS sg13_hv_nmos w=1.00u l=0.60u
XMA1 DYN A1 FOOT VSS sg13_hv_nmos w=1.00u l=0.60u
XMN FOOT CLK VSS VSS sg13_hv_nmos w=1.40u l=0.60u

* dual keeper
XMK1 KX OUT VDD VDD sg13_hv_pmos w=2.00u l=0.50u
XMK2 DYN VSS KX VDD sg13_hv_pmos w=2.00u l=0.50u

* output inverter
XMOP OUT DYN VDD VDD sg13_hv_pmos w=3.00u l=0.50u
XMON OUT DYN VSS VSS sg13_hv_nmos w=1.00u l=0.60u
.ends
