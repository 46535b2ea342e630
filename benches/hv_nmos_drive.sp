* sg13_hv_nmos discharging the pad load from an ideal gate step

* One point: an NMOS of width w in ng fingers pulls cload from vddio once its gate steps to top at
* 1 ns. The 1 MOhm holds the pad at vddio through the operating point and takes 3.6 uA at most
* from a discharge of milliamperes.
.subckt discharge io w=500u ng=50 top=1.2
vg gate 0 pwl(0 0 1n 0 1.02n {top})
xn pad gate 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng}
cload pad 0 {cload}
rhold io pad 1meg
.ends discharge

* the same device with the drain held at the middle of the swing, vddio down to 30 % of vddio
.subckt saturation io w=500u ng=50 top=1.2
vg gate 0 {top}
vd drain 0 {0.65*vddio}
xn drain gate 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng}
.ends saturation

* and with the drain at 0.1 V, for the on-resistance
.subckt linear io w=500u ng=50 top=1.2
vg gate 0 {top}
vd drain 0 0.1
xn drain gate 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng}
.ends linear

* and sinking 3 mA with its gate held at top
.subckt sink io w=500u ng=50 top=1.2
vg gate 0 {top}
iload io drain 3m
xn drain gate 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng}
.ends sink

* the drain alone with gate and source on vss, stepped 0 to 0.1 V at 1 ns and on to vddio at 3 ns
.subckt junction io w=500u ng=50
vd drain 0 pwl(0 0 1n 0 1.5n 0.1 3n 0.1 3.5n {vddio})
xn drain 0 0 0 sg13_hv_nmos w={w} l=0.6u ng={ng}
.ends junction

vvddio io 0 {vddio}
.param cload=50p
.option method=gear

* scripts/hv_nmos_study.py appends one discharge, saturation and sink instance per width and gate
* drive, and the control block that prints their figures
