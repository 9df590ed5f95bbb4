* a behavioural supply above the rating
Bvdd vdd 0 V=3.6
