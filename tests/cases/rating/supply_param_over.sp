* supply over the rating through a parameter
.param vsup=3.31
VDD vdd 0 {vsup}
