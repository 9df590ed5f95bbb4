[pins]
A = "input"
