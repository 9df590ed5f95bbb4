[pins]
A = "input"
B = "input"
Y = "output"
