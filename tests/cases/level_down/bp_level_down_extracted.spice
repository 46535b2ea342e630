* made by: signoff extract signoff/bridgepads.toml bp_level_down (copied from build/extracted)
* bp_level_down, extracted by Magic
.subckt bp_level_down a y vddio vdd vss
X0 vdd a_n y vdd sg13_lv_pmos ad=0.2755p pd=1.83u as=0.2755p ps=1.83u w=1.45u l=0.13u pre_layout=0
X1 vss a_n y vss sg13_lv_nmos ad=0.2774p pd=1.84u as=0.2774p ps=1.84u w=1.46u l=0.13u pre_layout=0
X2 a_n a vss vss sg13_hv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=0.45u pre_layout=0
X3 y a_n vdd vdd sg13_lv_pmos ad=0.2755p pd=1.83u as=0.2755p ps=1.83u w=1.45u l=0.13u pre_layout=0
X4 y a_n vss vss sg13_lv_nmos ad=0.2774p pd=1.84u as=0.2774p ps=1.84u w=1.46u l=0.13u pre_layout=0
X5 vdd a_n y vdd sg13_lv_pmos ad=0.493p pd=3.58u as=0.2755p ps=1.83u w=1.45u l=0.13u pre_layout=0
X6 vss a_n y vss sg13_lv_nmos ad=0.4964p pd=3.6u as=0.2774p ps=1.84u w=1.46u l=0.13u pre_layout=0
X7 y a_n vdd vdd sg13_lv_pmos ad=0.2755p pd=1.83u as=0.493p ps=3.58u w=1.45u l=0.13u pre_layout=0
X8 a_n a vdd vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X9 y a_n vss vss sg13_lv_nmos ad=0.2774p pd=1.84u as=0.4964p ps=3.6u w=1.46u l=0.13u pre_layout=0
Cw0 a a_n 7.7555e-16
Cw1 a vdd 1.11583e-15
Cw2 a vss 7.7902e-16
Cw3 a_n vdd 1.25761e-15
Cw4 a_n vss 1.39978e-15
Cw5 a_n y 4.9864e-16
Cw6 vdd vss 5.14383e-15
Cw7 vdd y 2.4768e-16
Cw8 vddio vss 3.1602e-16
Cw9 vss y 4.1604e-16
.ends bp_level_down
