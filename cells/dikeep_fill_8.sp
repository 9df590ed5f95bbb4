* fill, no devices
.subckt dikeep_fill_8 VDD VSS
.ends
