dynamic = ["X", "XB"]

[pins]
D = "input"
CLK = "input"
Q = "output"
