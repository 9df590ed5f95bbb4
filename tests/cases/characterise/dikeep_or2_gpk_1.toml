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

[model]
type = "domino"
clock = "CLK"
logic = "A0 | A1"
