# bp_schmitt with a port its table does not have
[[cell]]
name = "bp_schmitt"
ports = "a y en vddio vdd vss"
