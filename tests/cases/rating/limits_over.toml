[[corner]]
name = "hot"
vdd = 3.31
