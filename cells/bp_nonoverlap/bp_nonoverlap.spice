* bp_nonoverlap: break-before-make gate drive for the output pair, on vddio
.subckt bp_nonoverlap p n pg ng vddio vss

* pg = p | ng_d: the PMOS may turn on only once the NMOS gate is low
XP_NOR_P nor_s p vddio vddio sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XP_NOR_D x_p ng_d nor_s vddio sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN_NOR_P x_p p vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XN_NOR_D x_p ng_d vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XP_PG pg x_p vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XN_PG pg x_p vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* ng = n & pg_d: the NMOS may turn on only once the PMOS gate is high
XP_NAND_N x_n n vddio vddio sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XP_NAND_D x_n pg_d vddio vddio sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XN_NAND_N x_n n nand_s vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XN_NAND_D nand_s pg_d vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XP_NG ng x_n vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1 m=1
XN_NG ng x_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* delay stages in the cross-coupling
XP_DP1 pg_m pg vddio vddio sg13_hv_pmos w=0.6u l=0.8u ng=1 m=1
XN_DP1 pg_m pg vss vss sg13_hv_nmos w=0.3u l=0.8u ng=1 m=1
XP_DP2 pg_d pg_m vddio vddio sg13_hv_pmos w=0.6u l=0.8u ng=1 m=1
XN_DP2 pg_d pg_m vss vss sg13_hv_nmos w=0.3u l=0.8u ng=1 m=1
XP_DN1 ng_m ng vddio vddio sg13_hv_pmos w=0.6u l=0.8u ng=1 m=1
XN_DN1 ng_m ng vss vss sg13_hv_nmos w=0.3u l=0.8u ng=1 m=1
XP_DN2 ng_d ng_m vddio vddio sg13_hv_pmos w=0.6u l=0.8u ng=1 m=1
* XN_DN2 is wide because ng_d, low while the output falls, is pulled below vss through the channel
* of XP_NOR_D as x_p and nor_s fall. At 0.3 um it reached -0.7 V at 3.6 V, 4.3 V across XP_DN2.
XN_DN2 ng_d ng_m vss vss sg13_hv_nmos w=1.5u l=0.8u ng=1 m=1

.ends bp_nonoverlap
