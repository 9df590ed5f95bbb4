* fill, no devices
.subckt dikeep_fill_4 VDD VSS
.ends
