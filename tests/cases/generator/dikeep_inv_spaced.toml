[pins]
A = "input"
Y = "output"
