* latch trial, q follows d while clk is low and holds while clk is high
.lib cornerMOShv.lib @CORNER@
.include @CELLS@/dikeep_latch_trial.sp
.temp @TEMP@

* supply and stimuli
Vdd vdd 0 @VDD@
Vclk clk 0 pulse(0 @VDD@ 5n 100p 100p 4.9n 10n)
Vd d 0 pwl(0 0 2n 0 2.1n @VDD@ 7n @VDD@ 7.1n 0 12n 0 17n 0 17.1n @VDD@ 22n @VDD@ 22.1n 0)
Xlatch d clk q vdd 0 dikeep_latch_trial
Cq q 0 20f

* checks in the middle of each phase
.control
tran 5p 30n
let half = @VDD@ / 2
meas tran follow_high find v(q) at=4.5n
meas tran hold_high find v(q) at=9.5n
meas tran follow_low find v(q) at=14.5n
meas tran hold_low find v(q) at=19.5n
meas tran d_to_q trig v(d) val=$&half rise=1 targ v(q) val=$&half rise=1
let follow_high_frac = follow_high / @VDD@
let hold_high_frac = hold_high / @VDD@
let follow_low_frac = follow_low / @VDD@
let hold_low_frac = hold_low / @VDD@
let d_to_q_ps = d_to_q * 1e12
echo "follow_high_frac = $&follow_high_frac"
echo "hold_high_frac = $&hold_high_frac"
echo "follow_low_frac = $&follow_low_frac"
echo "hold_low_frac = $&hold_low_frac"
echo "d_to_q_ps = $&d_to_q_ps"
.endc
.end
