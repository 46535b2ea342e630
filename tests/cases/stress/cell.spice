* small two-level cell for the stress reader
.subckt inner a y vddio vss
XP y a vddio vddio sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XN y a vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends inner

.subckt top in out vddio vdd vss
XLV mid in vss 0 sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
XI mid out vddio vss inner
XD vss out dantenna l=1u w=1u
C1 mid vss 1f
.ends top
