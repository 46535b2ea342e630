* bp_schmitt on a transistor model that no kit provides, so ngspice fails
.subckt bp_schmitt a y vddio vdd vss
XN_INPUT n1 a vss vss nokit_nmos w=1u l=0.45u
XP_INPUT n1 a vddio vddio nokit_pmos w=1u l=0.45u
XN_OUTPUT y n1 vss vss sg13_lv_nmos w=1u l=0.13u
XP_OUTPUT y n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends bp_schmitt
