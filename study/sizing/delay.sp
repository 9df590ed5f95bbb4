* domino or delay, gpk, fvcdk and fvcdk-ss at equal shared sizes
.lib cornerMOShv.lib @CORNER@
.include @CELLS@/dikeep_or@N@_gpk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdkss_1.sp
.temp @TEMP@
.options method=gear reltol=1e-4

* supply and stimuli
Vdd vdd 0 @VDD@
Vclk clk 0 pulse(0 @VDD@ 5n 100p 100p 4.9n 10n)
Va0 a0 0 pulse(0 @VDD@ 14n 100p 100p 20n 40n)

* cells, 20 fF each
Xgpk clk @ONE:a0@ out_gpk vdd 0 dikeep_or@N@_gpk_1
Xfvcdk clk @ONE:a0@ out_fvcdk vdd 0 dikeep_or@N@_fvcdk_1
Xfvcdkss clk @ONE:a0@ out_fvcdkss vdd 0 dikeep_or@N@_fvcdkss_1
Cgpk out_gpk 0 20f
Cfvcdk out_fvcdk 0 20f
Cfvcdkss out_fvcdkss 0 20f

.control
tran 2p 20n
let half = @VDD@ / 2
meas tran tg trig v(clk) val=$&half rise=1 td=10n targ v(out_gpk) val=$&half rise=1 td=10n
meas tran tf trig v(clk) val=$&half rise=1 td=10n targ v(out_fvcdk) val=$&half rise=1 td=10n
meas tran ts trig v(clk) val=$&half rise=1 td=10n targ v(out_fvcdkss) val=$&half rise=1 td=10n
meas tran dg min v(xgpk.dyn) from=15n to=20n
let gpk_delay_ps = tg * 1e12
let fvcdk_delay_ps = tf * 1e12
let fvcdkss_delay_ps = ts * 1e12
let fvcdk_ratio = tf / tg
let fvcdkss_ratio = ts / tg
echo "gpk_delay_ps = $&gpk_delay_ps"
echo "fvcdk_delay_ps = $&fvcdk_delay_ps"
echo "fvcdkss_delay_ps = $&fvcdkss_delay_ps"
echo "fvcdk_ratio = $&fvcdk_ratio"
echo "fvcdkss_ratio = $&fvcdkss_ratio"
.endc
.end
