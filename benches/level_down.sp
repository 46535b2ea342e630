* bp_level_down switching into an LV NAND2 input, and its output while either supply ramps

* switching: both supplies up, a rises at 2 ns and falls at 12 ns, 0.25 ns from 10 % to 90 %
xs a_s y_s vddio_s vdd_s vss bp_level_down
vvss vss 0 0
vvdd_s vdd_s 0 {vdd}
vvddio_s vddio_s 0 {vddio}
va_s a_s 0 pwl(0 0 2n 0 {2n+edge} {vddio} 12n {vddio} {12n+edge} 0)

* assumed load: one input of a flexcell nand2_x1 (1.45/0.13 um PMOS, 1.46/0.13 um NMOS) and 1 um of Metal1
vprobe y_s load_s 0
XP_LOAD nand_s load_s vdd_s vdd_s sg13_lv_pmos w=1.45u l=0.13u ng=1
XN_LOAD nand_s load_s stack_s vss sg13_lv_nmos w=1.46u l=0.13u ng=1
XN_STACK stack_s vdd_s vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1
cwire load_s vss 0.1f

* charge into the load, 1 V per pC; the 1 MOhm leak only keeps its operating point
fcharge 0 charge vprobe 1
ccharge charge 0 1p
rcharge charge 0 1meg

* supply ramps: up from 20 ns over {ramp}, held for {ramp} and down over {ramp}, each ramp with its own copies
.subckt loaded a y vddio vdd vss
xdut a y vddio vdd vss bp_level_down
XP_LOAD nand y vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1
XN_LOAD nand y stack vss sg13_lv_nmos w=1.46u l=0.13u ng=1
XN_STACK stack vdd vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1
cwire y vss 0.1f
.ends loaded

.subckt ramps vss ramp=10u
* vdd ramps with vddio up, a low and a high
vvdd_r vdd_r vss pwl(0 0 20n 0 {20n+ramp} {vdd} {20n+2*ramp} {vdd} {20n+3*ramp} 0)
vvddio_f vddio_f vss {vddio}
xvdd_low vss y_vdd_low vddio_f vdd_r vss loaded
xvdd_high vddio_f y_vdd_high vddio_f vdd_r vss loaded
* vddio ramps with vdd up; a low, as from an unpowered bp_level_up, and a following vddio
vvddio_r vddio_r vss pwl(0 0 20n 0 {20n+ramp} {vddio} {20n+2*ramp} {vddio} {20n+3*ramp} 0)
vvdd_f vdd_f vss {vdd}
xvddio_low vss y_vddio_low vddio_r vdd_f vss loaded
xvddio_high vddio_r y_vddio_high vddio_r vdd_f vss loaded
.ends ramps

x10us vss ramps ramp=10u
x1ms vss ramps ramp=1m

.param edge=0.3125n
* the characteriser's tolerances, because the edges share the run with millisecond ramps
.option method=gear trtol=0.15 reltol=1e-3 chgtol=1e-16
.tran 1n 3.05m 0 5u

* delays from a at 50 % of vddio to y at 50 % of vdd
.meas tran rise trig v(a_s) val={vddio/2} rise=1 targ v(y_s) val={vdd/2} rise=1
.meas tran fall trig v(a_s) val={vddio/2} fall=1 targ v(y_s) val={vdd/2} fall=1
.meas tran y_high find v(y_s) at=11n
.meas tran y_low find v(y_s) at=20n
.meas tran charge_start find v(charge) at=1.9n
.meas tran charge_half find v(charge) when v(y_s)={vdd/2} rise=1
.meas tran charge_end find v(charge) at=11n

* output while a supply ramps in 10us
.meas tran vdd_10us_max max v(x10us.y_vdd_low)
.meas tran vdd_10us_end find v(x10us.y_vdd_high) at={20n+2*10u}
.meas tran vddio_10us_max max v(x10us.y_vddio_low)
.meas tran vddio_10us_on find v(x10us.vddio_r) when v(x10us.y_vddio_high)={vdd/2} rise=1
.meas tran vddio_10us_off find v(x10us.vddio_r) when v(x10us.y_vddio_high)={vdd/2} fall=1
.meas tran lv_10us_vdd_low max par('max(max(abs(v(x10us.vdd_r)-v(x10us.xvdd_low.xdut.a_n)), abs(v(x10us.vdd_r)-v(x10us.y_vdd_low))), max(max(abs(v(x10us.xvdd_low.xdut.a_n)-v(x10us.y_vdd_low)), abs(v(x10us.xvdd_low.xdut.a_n))), max(abs(v(x10us.y_vdd_low)), abs(v(x10us.vdd_r)))))')
.meas tran lv_10us_vdd_high max par('max(max(abs(v(x10us.vdd_r)-v(x10us.xvdd_high.xdut.a_n)), abs(v(x10us.vdd_r)-v(x10us.y_vdd_high))), max(max(abs(v(x10us.xvdd_high.xdut.a_n)-v(x10us.y_vdd_high)), abs(v(x10us.xvdd_high.xdut.a_n))), max(abs(v(x10us.y_vdd_high)), abs(v(x10us.vdd_r)))))')
.meas tran lv_10us_vddio_low max par('max(max(abs(v(x10us.vdd_f)-v(x10us.xvddio_low.xdut.a_n)), abs(v(x10us.vdd_f)-v(x10us.y_vddio_low))), max(max(abs(v(x10us.xvddio_low.xdut.a_n)-v(x10us.y_vddio_low)), abs(v(x10us.xvddio_low.xdut.a_n))), max(abs(v(x10us.y_vddio_low)), abs(v(x10us.vdd_f)))))')
.meas tran lv_10us_vddio_high max par('max(max(abs(v(x10us.vdd_f)-v(x10us.xvddio_high.xdut.a_n)), abs(v(x10us.vdd_f)-v(x10us.y_vddio_high))), max(max(abs(v(x10us.xvddio_high.xdut.a_n)-v(x10us.y_vddio_high)), abs(v(x10us.xvddio_high.xdut.a_n))), max(abs(v(x10us.y_vddio_high)), abs(v(x10us.vdd_f)))))')

* output while a supply ramps in 1ms
.meas tran vdd_1ms_max max v(x1ms.y_vdd_low)
.meas tran vdd_1ms_end find v(x1ms.y_vdd_high) at={20n+2*1m}
.meas tran vddio_1ms_max max v(x1ms.y_vddio_low)
.meas tran vddio_1ms_on find v(x1ms.vddio_r) when v(x1ms.y_vddio_high)={vdd/2} rise=1
.meas tran vddio_1ms_off find v(x1ms.vddio_r) when v(x1ms.y_vddio_high)={vdd/2} fall=1
.meas tran lv_1ms_vdd_low max par('max(max(abs(v(x1ms.vdd_r)-v(x1ms.xvdd_low.xdut.a_n)), abs(v(x1ms.vdd_r)-v(x1ms.y_vdd_low))), max(max(abs(v(x1ms.xvdd_low.xdut.a_n)-v(x1ms.y_vdd_low)), abs(v(x1ms.xvdd_low.xdut.a_n))), max(abs(v(x1ms.y_vdd_low)), abs(v(x1ms.vdd_r)))))')
.meas tran lv_1ms_vdd_high max par('max(max(abs(v(x1ms.vdd_r)-v(x1ms.xvdd_high.xdut.a_n)), abs(v(x1ms.vdd_r)-v(x1ms.y_vdd_high))), max(max(abs(v(x1ms.xvdd_high.xdut.a_n)-v(x1ms.y_vdd_high)), abs(v(x1ms.xvdd_high.xdut.a_n))), max(abs(v(x1ms.y_vdd_high)), abs(v(x1ms.vdd_r)))))')
.meas tran lv_1ms_vddio_low max par('max(max(abs(v(x1ms.vdd_f)-v(x1ms.xvddio_low.xdut.a_n)), abs(v(x1ms.vdd_f)-v(x1ms.y_vddio_low))), max(max(abs(v(x1ms.xvddio_low.xdut.a_n)-v(x1ms.y_vddio_low)), abs(v(x1ms.xvddio_low.xdut.a_n))), max(abs(v(x1ms.y_vddio_low)), abs(v(x1ms.vdd_f)))))')
.meas tran lv_1ms_vddio_high max par('max(max(abs(v(x1ms.vdd_f)-v(x1ms.xvddio_high.xdut.a_n)), abs(v(x1ms.vdd_f)-v(x1ms.y_vddio_high))), max(max(abs(v(x1ms.xvddio_high.xdut.a_n)-v(x1ms.y_vddio_high)), abs(v(x1ms.xvddio_high.xdut.a_n))), max(abs(v(x1ms.y_vddio_high)), abs(v(x1ms.vdd_f)))))')

* largest voltage between two terminals of an LV device, the output inverter and the load gates
.meas tran lv_s max par('max(max(abs(v(vdd_s)-v(xs.a_n)), abs(v(vdd_s)-v(y_s))), max(max(abs(v(xs.a_n)-v(y_s)), abs(v(xs.a_n))), max(abs(v(y_s)), abs(v(vdd_s)))))')

.meas tran rise_ns param={rise*1e9}
.meas tran fall_ns param={fall*1e9}
.meas tran load_ff param={1e3*(charge_half-charge_start)/(vdd/2)}
.meas tran gate_ff param={1e3*(charge_end-charge_start)/vdd}
.meas tran y_high_pct param={100*y_high/vdd}
.meas tran y_low_pct param={100*y_low/vdd}
.meas tran vdd_10us_y_max_v param={vdd_10us_max}
.meas tran vdd_10us_y_high_pct param={100*vdd_10us_end/vdd}
.meas tran vddio_10us_y_max_v param={vddio_10us_max}
.meas tran vddio_10us_on_v param={vddio_10us_on}
.meas tran vddio_10us_off_v param={vddio_10us_off}
.meas tran vdd_1ms_y_max_v param={vdd_1ms_max}
.meas tran vdd_1ms_y_high_pct param={100*vdd_1ms_end/vdd}
.meas tran vddio_1ms_y_max_v param={vddio_1ms_max}
.meas tran vddio_1ms_on_v param={vddio_1ms_on}
.meas tran vddio_1ms_off_v param={vddio_1ms_off}
.meas tran lv_stress_v param={max(max(max(max(max(max(max(max(lv_s, lv_10us_vdd_low), lv_10us_vdd_high), lv_10us_vddio_low), lv_10us_vddio_high), lv_1ms_vdd_low), lv_1ms_vdd_high), lv_1ms_vddio_low), lv_1ms_vddio_high)}

.end
