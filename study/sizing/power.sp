* domino or average supply power, A0 pattern 1100 changing in mid-precharge
.lib cornerMOShv.lib @CORNER@
.include @CELLS@/dikeep_or@N@_gpk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdkss_1.sp
.temp @TEMP@
.options method=gear reltol=1e-4

* supplies and stimuli
Vgpk vdd_gpk 0 @VDD@
Vfvcdk vdd_fvcdk 0 @VDD@
Vfvcdkss vdd_fvcdkss 0 @VDD@
Vsmall vdd_small 0 @VDD@
Vclk clk 0 pulse(0 @VDD@ 5n 100p 100p 4.9n 10n)
Va0 a0 0 pulse(0 @VDD@ 12.5n 100p 100p 19.9n 40n)

* cells, 20 fF each, and fvcdk-ss at 2 fF for the peak
Xgpk clk @ONE:a0@ out_gpk vdd_gpk 0 dikeep_or@N@_gpk_1
Xfvcdk clk @ONE:a0@ out_fvcdk vdd_fvcdk 0 dikeep_or@N@_fvcdk_1
Xfvcdkss clk @ONE:a0@ out_fvcdkss vdd_fvcdkss 0 dikeep_or@N@_fvcdkss_1
Xsmall clk @ONE:a0@ out_small vdd_small 0 dikeep_or@N@_fvcdkss_1
Cgpk out_gpk 0 20f
Cfvcdk out_fvcdk 0 20f
Cfvcdkss out_fvcdkss 0 20f
Csmall out_small 0 2f

* the first cycle evaluates 0 and is not counted, then eight cycles from 10 ns to 90 ns
.control
tran 5p 90n
meas tran q_gpk integ i(Vgpk) from=10n to=90n
meas tran q_fvcdk integ i(Vfvcdk) from=10n to=90n
meas tran q_fvcdkss integ i(Vfvcdkss) from=10n to=90n
meas tran peak_small max v(out_small) from=5n to=90n
meas tran peak_normal max v(out_fvcdkss) from=5n to=90n
let gpk_power_uw = -q_gpk * @VDD@ / 80e-9 * 1e6
let fvcdk_power_uw = -q_fvcdk * @VDD@ / 80e-9 * 1e6
let fvcdkss_power_uw = -q_fvcdkss * @VDD@ / 80e-9 * 1e6
let fvcdk_power_ratio = q_fvcdk / q_gpk
let fvcdkss_power_ratio = q_fvcdkss / q_gpk
let fvcdkss_peak_frac = peak_small / @VDD@
let fvcdkss_peak_frac_20ff = peak_normal / @VDD@
echo "gpk_power_uw = $&gpk_power_uw"
echo "fvcdk_power_uw = $&fvcdk_power_uw"
echo "fvcdkss_power_uw = $&fvcdkss_power_uw"
echo "fvcdk_power_ratio = $&fvcdk_power_ratio"
echo "fvcdkss_power_ratio = $&fvcdkss_power_ratio"
echo "fvcdkss_peak_frac = $&fvcdkss_peak_frac"
echo "fvcdkss_peak_frac_20ff = $&fvcdkss_peak_frac_20ff"
.endc
.end
