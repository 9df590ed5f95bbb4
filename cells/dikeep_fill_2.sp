* fill, no devices
.subckt dikeep_fill_2 VDD VSS
.ends
