* bp_schmitt stand-in with its supplies in another order
.subckt bp_schmitt a y vdd vddio vss
Rout a y 1k
.ends bp_schmitt
