* bp_schmitt stand-in cut short before its .ends
.subckt bp_schmitt a y vddio vdd vss
Rout a y 1k
