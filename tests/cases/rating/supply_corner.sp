* supply and clock from the corner
VDD vdd 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
