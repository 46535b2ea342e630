# an entry without its ports
[[cell]]
name = "bp_schmitt"
