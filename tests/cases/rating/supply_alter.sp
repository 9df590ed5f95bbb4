* a control block that changes the supply
VDD vdd 0 3.3
.control
alter vdd = 3.6
.endc
