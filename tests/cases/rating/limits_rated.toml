[[corner]]
name = "tt"
vdd = 3.3
