* bp_level_up: vdd to vddio level shifter with a reset on vddio
.subckt bp_level_up a rst y y_n vddio vdd vss

* input and its complement on vdd
XP_INV a_n a vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
XN_INV a_n a vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 m=1

* rst_n on vddio
XP_RSTN rst_n rst vddio vddio sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1
XN_RSTN rst_n rst vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* pull-downs, the a side cut off by rst
XN_A x_n a s_a vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XN_EN s_a rst_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XN_AN x a_n vss vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1
XN_RST x rst vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* XP_EN holds s_a at vddio during reset. Left floating, s_a was pulled to -0.47 V by the fall of
* rst_n through XN_EN while x_n sat at vddio, 4.07 V across XN_A at sf_1p08V_3p60V_m40C.
XP_EN s_a rst_n vddio vddio sg13_hv_pmos w=0.6u l=0.45u ng=1 m=1

* cross-coupled pair
XP_X x x_n vddio vddio sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1
XP_XN x_n x vddio vddio sg13_hv_pmos w=0.5u l=0.45u ng=1 m=1

* The NMOS keepers hold the low side of the latch until the other side has fallen. Without them
* the side just released by XN_A or XN_AN floats, and the falling gates pulled it to -0.43 V, 4.03 V
* across XP_X at fast_1p32V_3p60V_m40C. Keep the keepers, XP_X and XP_XN narrow, because the
* pull-downs must overcome them at sf_1p08V_3p60V_m40C (doc/reports/level_up_sizing.txt). With
* the keepers at 1 um and the PMOS at 0.6 um the pull-downs needed 5.5 um instead of 4.25 um.
XN_X x x_n vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
XN_XN x_n x vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* outputs, y = !x_n and y_n = !x
XP_Y y x_n vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XN_Y y x_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP_YN y_n x vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XN_YN y_n x vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

.ends bp_level_up
