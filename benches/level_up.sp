* bp_level_up switching into the gates of a P-gate driver stage

xdut a rst y y_n vddio vdd vss bp_level_up
vvss vss 0 0
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* assumed load on each output: an sg13_hv inverter of 20/0.45 um PMOS and 10/0.45 um NMOS
XP_LOAD_Y load_y y_gate vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4
XN_LOAD_Y load_y y_gate vss vss sg13_hv_nmos w=10u l=0.45u ng=2
vprobe_y y y_gate 0
XP_LOAD_YN load_yn y_n vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4
XN_LOAD_YN load_yn y_n vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* a rises at 5 ns and falls at 30 ns with rst low, rises again at 55 ns,
* then rst rises at 80 ns and falls at 105 ns with a high
va a 0 pwl(0 0 5n 0 5.25n {vdd} 30n {vdd} 30.25n 0 55n 0 55.25n {vdd})
vrst rst 0 pwl(0 0 80n 0 80.5n {vddio} 105n {vddio} 105.5n 0)

.option method=gear
.tran 25p 130n 0 25p

.meas tran a_y_rise trig v(a) val={vdd/2} rise=1 targ v(y) val={vddio/2} rise=1
.meas tran a_y_fall trig v(a) val={vdd/2} fall=1 targ v(y) val={vddio/2} fall=1
.meas tran a_yn_fall trig v(a) val={vdd/2} rise=1 targ v(y_n) val={vddio/2} fall=1
.meas tran a_yn_rise trig v(a) val={vdd/2} fall=1 targ v(y_n) val={vddio/2} rise=1
.meas tran rst_y_fall trig v(rst) val={vddio/2} rise=1 targ v(y) val={vddio/2} fall=2
.meas tran rst_y_rise trig v(rst) val={vddio/2} fall=1 targ v(y) val={vddio/2} rise=3
.meas tran rst_yn_rise trig v(rst) val={vddio/2} rise=1 targ v(y_n) val={vddio/2} rise=2
.meas tran rst_yn_fall trig v(rst) val={vddio/2} fall=1 targ v(y_n) val={vddio/2} fall=3
.meas tran y_high find v(y) at=29n
.meas tran load_charge integ i(vprobe_y) from=4n to=29n
.meas tran y_low find v(y) at=54n
.meas tran y_reset find v(y) at=104n
.meas tran yn_reset find v(y_n) at=104n

.meas tran a_y_rise_ns param={a_y_rise*1e9}
.meas tran a_y_fall_ns param={a_y_fall*1e9}
.meas tran a_yn_fall_ns param={a_yn_fall*1e9}
.meas tran a_yn_rise_ns param={a_yn_rise*1e9}
.meas tran rst_y_fall_ns param={rst_y_fall*1e9}
.meas tran rst_y_rise_ns param={rst_y_rise*1e9}
.meas tran rst_yn_rise_ns param={rst_yn_rise*1e9}
.meas tran rst_yn_fall_ns param={rst_yn_fall*1e9}
.meas tran load_ff param={1e15*load_charge/vddio}
.meas tran y_high_pct param={100*y_high/vddio}
.meas tran y_low_pct param={100*y_low/vddio}
.meas tran y_reset_pct param={100*y_reset/vddio}
.meas tran yn_reset_pct param={100*yn_reset/vddio}

.end
