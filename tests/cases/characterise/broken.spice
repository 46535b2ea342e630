* bp_schmitt stand-in with a device of no known model
.subckt bp_schmitt a y vddio vdd vss
XN y a vss vss no_such_device w=1u l=0.13u
.ends bp_schmitt
