* bp_level_up powering up on vddio with vdd at 0 V and rst high

xdut a rst y y_n vddio vdd vss bp_level_up
vvss vss 0 0
vvdd vdd 0 0
va a 0 0
vvddio vddio 0 pwl(0 0 {ramp} {vddio})
* rst follows vddio, as the vdd detector holds it while vdd is absent
vrst rst vddio 0

* the P-gate driver stage of the switching bench on each output, and more on one of them
XP_LOAD_Y load_y y vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4
XN_LOAD_Y load_y y vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XP_LOAD_YN load_yn y_n vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4
XN_LOAD_YN load_yn y_n vss vss sg13_hv_nmos w=10u l=0.45u ng=2
cextra_y y vss {cload_y}
cextra_yn y_n vss {cload_yn}

.param ramp=10u cload_y=50f cload_yn=0
.tran {ramp/2000} {1.2*ramp}

.meas tran y_peak max v(y)
.meas tran y_end find v(y) at={1.1*ramp}
.meas tran yn_end find v(y_n) at={1.1*ramp}
.meas tran yn_lag max par('v(vddio)-v(y_n)')
.meas tran x_end find v(xdut.x) at={1.1*ramp}
.meas tran xn_end find v(xdut.x_n) at={1.1*ramp}

.meas tran y_peak_pct param={100*y_peak/vddio}
.meas tran y_end_pct param={100*y_end/vddio}
.meas tran yn_end_pct param={100*yn_end/vddio}
.meas tran yn_lag_pct param={100*yn_lag/vddio}
.meas tran x_end_pct param={100*x_end/vddio}
.meas tran xn_end_pct param={100*xn_end/vddio}

.end
