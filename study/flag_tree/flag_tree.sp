* two-level domino tree, fvcdk-ss or8 driving a0 of a gpk or8 on the same clock
.lib cornerMOShv.lib mos_tt
.include ../../cells/dikeep_or8_fvcdkss_1.sp
.include ../../cells/dikeep_or8_gpk_1.sp
.temp 25
.options method=gear reltol=1e-4

* supply and stimuli, the flag is high for the first evaluation only
Vdd vdd 0 3.3
Vclk clk 0 pulse(0 3.3 5n 100p 100p 4.9n 10n)
Vflag flag 0 pwl(0 0 2.5n 0 2.6n 3.3 12.5n 3.3 12.6n 0)

* tree with only the second gate's input on the first-level out
Xfirst clk flag 0 0 0 0 0 0 0 mid vdd 0 dikeep_or8_fvcdkss_1
Xsecond clk mid 0 0 0 0 0 0 0 out vdd 0 dikeep_or8_gpk_1
Cout out 0 20f

* same tree with 20 fF of wire on the first-level out
Xfirstwire clk flag 0 0 0 0 0 0 0 midwire vdd 0 dikeep_or8_fvcdkss_1
Xsecondwire clk midwire 0 0 0 0 0 0 0 outwire vdd 0 dikeep_or8_gpk_1
Cmidwire midwire 0 20f
Coutwire outwire 0 20f

.control
tran 2p 30n
meas tran mid_fall trig v(clk) val=1.65 rise=2 targ v(mid) val=1.65 fall=1 td=12n
meas tran out_peak max v(out) from=15n to=20n
meas tran out_end find v(out) at=19.9n
meas tran dyn_min min v(xsecond.dyn) from=15n to=20n
meas tran midwire_fall trig v(clk) val=1.65 rise=2 targ v(midwire) val=1.65 fall=1 td=12n
meas tran outwire_peak max v(outwire) from=15n to=20n
meas tran outwire_end find v(outwire) at=19.9n
meas tran dynwire_min min v(xsecondwire.dyn) from=15n to=20n
meas tran out_first find v(out) at=9.9n
.endc
.end
