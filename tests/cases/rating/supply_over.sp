* supply just over the rating
VDD vdd 0 dc 3.31
