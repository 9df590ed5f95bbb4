* static d latch for the row height trial, transparent while clk is low
.subckt dikeep_latch_trial D CLK Q VDD VSS

* clock inverter
XMCKP CLKB CLK VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMCKN CLKB CLK VSS VSS sg13_hv_nmos w=0.60u l=0.60u

* input gate
XMTP X CLK D VDD sg13_hv_pmos w=1.00u l=0.50u
XMTN X CLKB D VSS sg13_hv_nmos w=0.60u l=0.60u

* storage pair
XMSP XB X VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMSN XB X VSS VSS sg13_hv_nmos w=0.60u l=0.60u
XMFP F XB VDD VDD sg13_hv_pmos w=1.00u l=0.50u
XMFN F XB VSS VSS sg13_hv_nmos w=0.60u l=0.60u

* feedback gate
XMHP X CLKB F VDD sg13_hv_pmos w=1.00u l=0.50u
XMHN X CLK F VSS sg13_hv_nmos w=0.60u l=0.60u

* output inverter
XMQP Q XB VDD VDD sg13_hv_pmos w=2.00u l=0.50u
XMQN Q XB VSS VSS sg13_hv_nmos w=1.00u l=0.60u
.ends
