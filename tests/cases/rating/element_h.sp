* a supply from a current-controlled voltage source
VSENSE a 0 0
Hvdd vdd 0 VSENSE 3.6k
