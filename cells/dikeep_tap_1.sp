* well and substrate ties, no devices
.subckt dikeep_tap_1 VDD VSS
.ends
