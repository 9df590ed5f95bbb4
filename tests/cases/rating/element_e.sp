* a controlled source that doubles the rated supply
VDD vdd 0 3.3
Evdd vddx 0 vdd 0 2
