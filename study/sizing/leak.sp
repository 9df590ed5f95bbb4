* domino or droop, and fvcdk-ss hold and lift, at 125 C
.lib cornerMOShv.lib @CORNER@
.include @CELLS@/dikeep_or@N@_gpk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdkss_1.sp
.temp 125
.options method=gear reltol=1e-4

* supply and clocks
Vdd vdd 0 @VDD@
Vhigh clk_hold 0 pwl(0 0 5n 0 5.1n @VDD@)
Vclk clk 0 pulse(0 @VDD@ 5n 100p 100p 4.9n 10n)

* droop, clk held high for 1 us with every input low
Xgpk clk_hold @BUS:0@ out_gpk vdd 0 dikeep_or@N@_gpk_1
Xfvcdk clk_hold @BUS:0@ out_fvcdk vdd 0 dikeep_or@N@_fvcdk_1
Xfvcdkss clk_hold @BUS:0@ out_fvcdkss vdd 0 dikeep_or@N@_fvcdkss_1
Cgpk out_gpk 0 20f
Cfvcdk out_fvcdk 0 20f
Cfvcdkss out_fvcdkss 0 20f

* hold, every input high in the first evaluation and falling as clk falls
Vone one 0 pwl(0 0 2.5n 0 2.6n @VDD@ 10n @VDD@ 10.1n 0)
Xhold clk @BUS:one@ out_hold vdd 0 dikeep_or@N@_fvcdkss_1
Chold out_hold 0 20f
Xholdsmall clk @BUS:one@ out_holdsmall vdd 0 dikeep_or@N@_fvcdkss_1
Choldsmall out_holdsmall 0 2f

* lift, the first evaluation gives 0 and every input rises in mid-precharge
Vrise rise 0 pwl(0 0 12.5n 0 12.6n @VDD@)
Xlift clk @BUS:rise@ out_lift vdd 0 dikeep_or@N@_fvcdkss_1
Clift out_lift 0 20f
Xliftsmall clk @BUS:rise@ out_liftsmall vdd 0 dikeep_or@N@_fvcdkss_1
Cliftsmall out_liftsmall 0 2f

.control
tran 20p 20n
meas tran low_hold min v(out_hold) from=10n to=15n
meas tran low_holdsmall min v(out_holdsmall) from=10n to=15n
meas tran high_lift max v(out_lift) from=10n to=15n
meas tran high_liftsmall max v(out_liftsmall) from=10n to=15n
let fvcdkss_hold_frac = min(low_hold, low_holdsmall) / @VDD@
let fvcdkss_lift_frac = max(high_lift, high_liftsmall) / @VDD@
echo "fvcdkss_hold_frac = $&fvcdkss_hold_frac"
echo "fvcdkss_lift_frac = $&fvcdkss_lift_frac"
reset
tran 1n 1005n 0 1n
meas tran top_gpk max v(out_gpk) from=10n to=1005n
meas tran top_fvcdk max v(out_fvcdk) from=10n to=1005n
meas tran top_fvcdkss max v(out_fvcdkss) from=10n to=1005n
let gpk_droop_frac = top_gpk / @VDD@
let fvcdk_droop_frac = top_fvcdk / @VDD@
let fvcdkss_droop_frac = top_fvcdkss / @VDD@
echo "gpk_droop_frac = $&gpk_droop_frac"
echo "fvcdk_droop_frac = $&fvcdk_droop_frac"
echo "fvcdkss_droop_frac = $&fvcdkss_droop_frac"
.endc
.end
