* Parsing cases: a well net on bulks only, a stub on a capacitor only, continuation lines and comments
.subckt inverter a y vdd vss
XP y a vdd well sg13_lv_pmos w=1u
+ l=0.13u ; continued
XN y a mid vss sg13_lv_nmos w = 1u l = 0.13u $ spaced parameters
XN2 mid a vss vss sg13_lv_nmos w=1u l=0.13u
Cwell well vss 1f
Cstub stub vss 1f
.ends inverter

.subckt unknown a y vss
Q1 y a vss npn
.ends unknown

.subckt unterminated a y vss
R1 a y 1k
