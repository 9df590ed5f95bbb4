* fill, no devices
.subckt dikeep_fill_1 VDD VSS
.ends
