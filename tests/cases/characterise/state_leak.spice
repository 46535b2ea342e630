* bp_schmitt stand-in whose vdd leakage follows its input: 1 nA with a high, none with a low
.subckt bp_schmitt a y vddio vdd vss
Cin a vss 10f
Bswitch inner vss V = 1.0 * v(vdd, vss) * 0.5 * (1 + tanh(40 * (v(a, vss) / v(vddio, vss) - 0.5)))
Rout inner y 1k
Bleak vdd vss I = 1n * v(a, vss) / v(vddio, vss)
Rleak_vddio vddio vss 2g
.ends bp_schmitt
