* bench of the small cell
xdut in out vddio vdd vss top
vvss vss 0 0
.end
