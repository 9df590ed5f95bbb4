dynamic = ["NOPE"]

[pins]
A = "input"
Y = "output"
