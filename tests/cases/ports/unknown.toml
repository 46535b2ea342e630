# a cell the library does not have
[[cell]]
name = "bp_nosuch"
ports = "a y vddio vdd vss"
