* bp_level_down with its ports in another order, which the study must refuse
.subckt bp_level_down y a vddio vdd vss
XP_OUTPUT y a vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
XN_OUTPUT y a vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 m=1
.ends bp_level_down
