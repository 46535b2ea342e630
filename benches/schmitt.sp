* bp_schmitt thresholds from a slow ramp of a up and down

xdut a y vddio vdd vss bp_schmitt
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
cload y vss 20f

* The latch flips within one time step. A 2 ns step on a 20 us ramp puts the thresholds on a
* 0.01 % grid of vddio, five times finer than the 50 ns step that ngspice would otherwise take.
.param ramp=20u
* y is judged at vdd/2. The 0.25 V floor keeps noise on a dead output (vdd at 0) from counting as a crossing.
.param ylevel={max(vdd/2, 0.25)}

va a 0 pwl(0 0 {ramp} {vddio} {2*ramp} 0)

.tran 2n {2*ramp} 0 2n

.meas tran va_rise find v(a) when v(y)={ylevel} rise=1
.meas tran va_fall find v(a) when v(y)={ylevel} fall=1
.meas tran vt_rise_pct param={100*va_rise/vddio}
.meas tran vt_fall_pct param={100*va_fall/vddio}
.meas tran hysteresis_pct param={vt_rise_pct-vt_fall_pct}

.end
