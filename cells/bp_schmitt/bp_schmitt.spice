* bp_schmitt: latch-based Schmitt trigger on vddio, shifted down to vdd
.subckt bp_schmitt a y vddio vdd vss

* input inverter
XP_INPUT n1 a vddio vddio sg13_hv_pmos w=8u l=0.45u ng=2 m=1
XN_INPUT n1 a vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1

* forward inverter
XP_FORWARD n2 n1 vddio vddio sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XN_FORWARD n2 n1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* weak feedback inverter
XP_FEEDBACK n1 n2 vddio vddio sg13_hv_pmos w=1u l=0.7u ng=1 m=1
XN_FEEDBACK n1 n2 vss vss sg13_hv_nmos w=0.3u l=0.7u ng=1 m=1

* shift to vdd
XP_SHIFT n3 n2 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XN_SHIFT n3 n2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* output
XP_OUTPUT y n3 vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
XN_OUTPUT y n3 vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 m=1

.ends bp_schmitt
