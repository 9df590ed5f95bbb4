* domino or unity noise gain by bisection, 100 ps pulse on every pull-down input
.lib cornerMOShv.lib @CORNER@
.include @CELLS@/dikeep_or@N@_gpk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdk_1.sp
.include @CELLS@/dikeep_or@N@_fvcdkss_1.sp
.temp @TEMP@
.options method=gear reltol=1e-4
.param amp_gpk=1 amp_fvcdk=1 amp_fvcdkss=1

* supply and stimuli
Vdd vdd 0 @VDD@
Vclk clk 0 pulse(0 @VDD@ 5n 100p 100p 4.9n 10n)
Vgpk n_gpk 0 pulse(0 {amp_gpk} 17.45n 100p 100p 100p 40n)
Vfvcdk n_fvcdk 0 pulse(0 {amp_fvcdk} 17.45n 100p 100p 100p 40n)
Vfvcdkss n_fvcdkss 0 pulse(0 {amp_fvcdkss} 17.45n 100p 100p 100p 40n)

* cells, 20 fF each
Xgpk clk @BUS:n_gpk@ out_gpk vdd 0 dikeep_or@N@_gpk_1
Xfvcdk clk @BUS:n_fvcdk@ out_fvcdk vdd 0 dikeep_or@N@_fvcdk_1
Xfvcdkss clk @BUS:n_fvcdkss@ out_fvcdkss vdd 0 dikeep_or@N@_fvcdkss_1
Cgpk out_gpk 0 20f
Cfvcdk out_fvcdk 0 20f
Cfvcdkss out_fvcdkss 0 20f

.control
let top = @VDD@
let low_gpk = 0
let low_fvcdk = 0
let low_fvcdkss = 0
let high_gpk = top
let high_fvcdk = top
let high_fvcdkss = top

* the second evaluation (15 ns to 20 ns) carries the pulse, the first sets OUT low
repeat 13
  let mid_gpk = (low_gpk + high_gpk) / 2
  let mid_fvcdk = (low_fvcdk + high_fvcdk) / 2
  let mid_fvcdkss = (low_fvcdkss + high_fvcdkss) / 2
  alterparam amp_gpk = $&mid_gpk
  alterparam amp_fvcdk = $&mid_fvcdk
  alterparam amp_fvcdkss = $&mid_fvcdkss
  reset
  tran 5p 20n
  meas tran peak_gpk max v(out_gpk) from=15n to=20n
  meas tran peak_fvcdk max v(out_fvcdk) from=15n to=20n
  meas tran peak_fvcdkss max v(out_fvcdkss) from=15n to=20n
  if peak_gpk ge mid_gpk
    let high_gpk = mid_gpk
  else
    let low_gpk = mid_gpk
  end
  if peak_fvcdk ge mid_fvcdk
    let high_fvcdk = mid_fvcdk
  else
    let low_fvcdk = mid_fvcdk
  end
  if peak_fvcdkss ge mid_fvcdkss
    let high_fvcdkss = mid_fvcdkss
  else
    let low_fvcdkss = mid_fvcdkss
  end
  destroy all
end

let gpk_ung_v = (low_gpk + high_gpk) / 2
let fvcdk_ung_v = (low_fvcdk + high_fvcdk) / 2
let fvcdkss_ung_v = (low_fvcdkss + high_fvcdkss) / 2
echo "gpk_ung_v = $&gpk_ung_v"
echo "fvcdk_ung_v = $&fvcdk_ung_v"
echo "fvcdkss_ung_v = $&fvcdkss_ung_v"
.endc
.end
