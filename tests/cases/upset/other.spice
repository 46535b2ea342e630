* a netlist without bp_schmitt
.subckt bp_other a y vss
R1 a y 1k
.ends bp_other
