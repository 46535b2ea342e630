* bp_pad_out_standard: standard tri-state output pad with a vdd detector
* The leaves bp_level_up and bp_nonoverlap come from their own cells' schematics.

* vdd_detect: det on vddio stays high while vdd is missing, det_n is its complement
.subckt vdd_detect vdd det det_n vddio vss

* vdd sense, two in series to cut the leakage at low vdd
XN_SENSE1 sense vdd sense_s vss sg13_hv_nmos w=1.5u l=1u ng=1 m=1
XN_SENSE2 sense_s vdd vss vss sg13_hv_nmos w=1.5u l=1u ng=1 m=1

* store, refilled from vddio while vdd is missing
XP_FILL1 store det_n vddio vddio sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XC_STORE vddio store cap_cmim w=18u l=18u m=1

* With vdd up, store leaks down through XP_TRACK until it sits about a PMOS threshold above vdd,
* and every path from vddio passes an off device. As vdd falls, XP_TRACK hands the charge of
* XC_STORE to sense, which overtakes the sense pair near 0.2 to 0.5 V of vdd. The charge arrives
* at the rate vdd falls, so the falling trip drops on slower ramps.
XP_TRACK sense vdd store vddio sg13_hv_pmos w=0.3u l=10u ng=1 m=1

* Off while vdd is up, this wide PMOS leaks more into sense than the sense pair leaks out once vdd
* is gone, so a vdd that decays slowly or stops near 0.1 V is still caught.
XP_LEAK sense vddio vddio vddio sg13_hv_pmos w=10u l=0.45u ng=2 m=1

* couples sense to vddio while vddio ramps
XP_CAP vddio sense vddio vddio sg13_hv_pmos w=4u l=2u ng=1 m=1

* det_n = !sense, skewed low
XP_READY det_n sense vddio vddio sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XN_READY det_n sense vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* det = !det_n, skewed high
XP_DET det det_n vddio vddio sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN_DET det det_n vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

* While vddio ramps with vdd at 0 V nothing in the detector conducts below about 0.6 V, and det
* follows vddio only through this MIM against its own load. At about 490 fF it holds det close to
* vddio, so both shifters are reset before a latch that starts set can turn an output transistor
* on. About 255 fF (13 by 13 um) lost that race at sf_1p08V_3p60V_m40C and ss_1p08V_1p60V_m40C.
XC_DET vddio det cap_cmim w=18u l=18u m=1

.ends vdd_detect

.subckt bp_pad_out_standard c2p c2p_en pad vddio vdd vss

* LV gating on vdd: a_p = c2p & c2p_en asks for the PMOS, a_n = !c2p & c2p_en for the NMOS
* (transistors as in c4m-flexcell's and2_x1 and inv_x1)
XP_AP1 a_p_n c2p vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XP_AP2 a_p_n c2p_en vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XN_AP1 a_p_n c2p s_ap vss sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XN_AP2 s_ap c2p_en vss vss sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XP_AP a_p a_p_n vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
XN_AP a_p a_p_n vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 m=1
XP_C2PN c2p_n c2p vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
XN_C2PN c2p_n c2p vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 m=1
XP_AN1 a_n_n c2p_n vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XP_AN2 a_n_n c2p_en vdd vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 m=1
XN_AN1 a_n_n c2p_n s_an vss sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XN_AN2 s_an c2p_en vss vss sg13_lv_nmos w=0.78u l=0.13u ng=1 m=1
XP_AN a_n a_n_n vdd vdd sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
XN_AN a_n a_n_n vss vss sg13_lv_nmos w=1.46u l=0.13u ng=1 m=1

* vdd detector: det is high while vdd is missing
XDET vdd det det_n vddio vss vdd_detect

* level shifters; det forces p high and n low, so both output transistors are off
XLS_P a_p det y_p p vddio vdd vss bp_level_up
XLS_N a_n det n y_n vddio vdd vss bp_level_up

* break-before-make
XNOV p n pg_pre ng_pre vddio vss bp_nonoverlap

* While vdd is missing, det and det_n hold the non-overlap outputs at their off levels, so the
* gate drivers themselves keep both output transistors off during a fast vddio ramp.
XP_PPRE pg_pre det_n vddio vddio sg13_hv_pmos w=8u l=0.45u ng=2 m=1
XN_NPRE ng_pre det vss vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1

* P-gate driver, two inverters: pg follows pg_pre
XP_PG1 pg_b pg_pre vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4 m=1
XN_PG1 pg_b pg_pre vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XP_PG2 pg pg_b vddio vddio sg13_hv_pmos w=60u l=0.45u ng=12 m=1
XN_PG2 pg pg_b vss vss sg13_hv_nmos w=30u l=0.45u ng=6 m=1

* N-gate driver, two inverters: ng follows ng_pre
XP_NG1 ng_b ng_pre vddio vddio sg13_hv_pmos w=20u l=0.45u ng=4 m=1
XN_NG1 ng_b ng_pre vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=1
XP_NG2 ng ng_b vddio vddio sg13_hv_pmos w=24u l=0.45u ng=4 m=1
XN_NG2 ng ng_b vss vss sg13_hv_nmos w=12u l=0.45u ng=2 m=1

* holds the NMOS gate low while vdd is missing
XN_HOLD ng det vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* output pair
XP_OUT pad pg vddio vddio sg13_hv_pmos w=396u l=0.6u ng=36 m=1
XN_OUT pad ng vss vss sg13_hv_nmos w=105u l=0.6u ng=12 m=1

* Primary protection at the pad: the drain junctions of a gate-grounded NMOS to vss and of a
* gate-tied PMOS to vddio, each in its output transistor's rings. The kit's dantenna and dpantenna
* models stop ngspice at 125 C. The PMOS drains hold at least a 24 by 1.2 um dpantenna's area and
* perimeter.
XN_ESD pad vss vss vss sg13_hv_nmos w=35u l=0.6u ng=4 m=1
XP_ESD pad vddio vddio vddio sg13_hv_pmos w=176u l=0.6u ng=16 m=1

.ends bp_pad_out_standard
