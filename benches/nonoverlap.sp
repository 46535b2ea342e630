* bp_nonoverlap gap between the output gate edges into the pad's first driver stages

xdut p n pg ng vddio vss bp_nonoverlap
vvss vss 0 0
vvddio vddio 0 {vddio}

* assumed load on each output: an sg13_hv inverter of 20/0.45 um PMOS and 10/0.45 um NMOS
XP_LOAD_PG load_pg pg vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4
XN_LOAD_PG load_pg pg vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XP_LOAD_NG load_ng ng vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4
XN_LOAD_NG load_ng ng vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* p and n switch together, as from two level shifters: the output falls at 5 ns and rises at 30 ns
vp p 0 pwl(0 0 5n 0 5.5n {vddio} 30n {vddio} 30.5n 0)
vn n 0 pwl(0 0 5n 0 5.5n {vddio} 30n {vddio} 30.5n 0)

.option method=gear
.tran 25p 55n 0 25p

* output falling: pg rises (PMOS off) before ng rises (NMOS on)
.meas tran pg_rise when v(pg)={vddio/2} rise=1
.meas tran ng_rise when v(ng)={vddio/2} rise=1
* output rising: ng falls (NMOS off) before pg falls (PMOS on)
.meas tran ng_fall when v(ng)={vddio/2} fall=1
.meas tran pg_fall when v(pg)={vddio/2} fall=1

.meas tran gap_fall_ns param={(ng_rise-pg_rise)*1e9}
.meas tran gap_rise_ns param={(pg_fall-ng_fall)*1e9}
.meas tran p_pg_ns param={(pg_rise-5.25e-9)*1e9}
.meas tran n_ng_ns param={(ng_fall-30.25e-9)*1e9}

.end
