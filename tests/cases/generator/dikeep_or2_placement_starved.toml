dynamic = ["DYN", "FOOT"]

[fold]
XMN = 0.70
XMOP = 1.50

[pins]
CLK = "input"
A0 = "input"
A1 = "input"
OUT = "output"

[order]
bus = ["FOOT"]

[work]
placement = 1e-6
