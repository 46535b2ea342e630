[[cell]
name = "bp_schmitt"
ports = "a y vddio vdd vss
