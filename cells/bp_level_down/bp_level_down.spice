* bp_level_down: vddio to vdd level shifter, P_D to N_EN in the improved output pad
.subckt bp_level_down a y vddio vdd vss

* HV inverter on vdd reads a, which swings to vddio
XP_SHIFT a_n a vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XN_SHIFT a_n a vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1

* output, flexcell inv_x4. Its gates are the load on a_n that holds the LV stress under 1.45 V.
* The rising edge of a couples into a_n through the channel of XP_SHIFT while it still conducts,
* and the falling edge while a_n sits low. With inv_x2 a_n rose 0.16 V over vdd, 1.48 V across the
* LV NMOS gate at fs_1p32V_3p60V_m40C, and a wider XP_SHIFT couples more than it clamps.
XP_OUTPUT y a_n vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=4
XN_OUTPUT y a_n vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 m=4

.ends bp_level_down
