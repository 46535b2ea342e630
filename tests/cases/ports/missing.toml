# bp_schmitt with vdd left out
[[cell]]
name = "bp_schmitt"
ports = "a y vddio vss"
