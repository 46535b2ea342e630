* a cell with a kit device whose terminals the stress reader does not know
.subckt top in out vddio vdd vss
XV in out vss vss sg13_hv_svaricap w=3.74u l=0.3u
XLV out in vss vss sg13_lv_nmos w=1u l=0.13u
XHV out in vss vss sg13_hv_nmos w=1u l=0.45u
.ends top
