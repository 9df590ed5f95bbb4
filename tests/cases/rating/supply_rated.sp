* rated supply and inputs
.include dut.spice
.lib /nowhere/cornerMOShv.lib mos_tt
.PARAM vhigh=3.3
VDD vdd 0 DC 3.3
VSS vss 0 0
VCLK clk 0 PULSE(0 {vhigh} 1n 100p 100p 4.9n 10n)
VA a 0 pwl(0 0 1n 0 1.1n 3.3)
IINJ dyn 0 exp(0 10u 1n 50p 1.05n 200p)
RLOAD out 0 1meg
CLOAD out 0 20f
XDUT a clk out vdd vss rated_inv
.subckt rated_inv A CLK Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.60u
.ends
.tran 10p 20n
.control
run
alter @iinj[exp] = [ 0 20u 1n 50p 1.05n 200p ]
.endc
.end
