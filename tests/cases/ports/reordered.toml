# bp_schmitt with vdd and vddio swapped
[[cell]]
name = "bp_schmitt"
ports = "a y vdd vddio vss"
