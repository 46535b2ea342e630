* bp_level_up stand-in that powers up the wrong way: y follows vddio, y_n stays low
.subckt bp_level_up a rst y y_n vddio vdd vss
Ry y vddio 1k
Ryn y_n vss 1k
Rx x vss 1k
Rxn x_n vss 1k
Ra a vss 1g
Rrst rst vss 1g
Rvdd vdd vss 1g
.ends bp_level_up
