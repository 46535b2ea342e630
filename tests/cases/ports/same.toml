# bp_schmitt in its table's order
[[cell]]
name = "bp_schmitt"
ports = "a y vddio vdd vss"
