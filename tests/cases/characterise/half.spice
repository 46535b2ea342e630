* bp_schmitt stand-in: an output that stops at 49 % of vdd
.subckt bp_schmitt a y vddio vdd vss
Cin a vss 10f
Bswitch inner vss V = 0.49 * v(vdd, vss) * 0.5 * (1 + tanh(40 * (v(a, vss) / v(vddio, vss) - 0.5)))
Rout inner y 1k
Rleak_vdd vdd vss 1g
Rleak_vddio vddio vss 2g
.ends bp_schmitt
