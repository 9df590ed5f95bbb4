dynamic = ["DYN", "FOOT", "OUT"]

[fold]
XMN = 0.70
XMOP = 1.50

[order]
bus = ["FOOT"]
alone = ["XMK2"]

[work]
placement = 6.0

[pins]
CLK = "input"
A0 = "input"
A1 = "input"
A2 = "input"
A3 = "input"
A4 = "input"
A5 = "input"
A6 = "input"
A7 = "input"
A8 = "input"
A9 = "input"
A10 = "input"
A11 = "input"
A12 = "input"
A13 = "input"
A14 = "input"
A15 = "input"
OUT = "output"

[model]
type = "latch"
clock = "CLK"
logic = "A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15"
