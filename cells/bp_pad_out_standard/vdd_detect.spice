* vdd_detect: det on vddio stays high while vdd is missing
.subckt vdd_detect vdd det vddio vss

* weak pull-up, four 0.3/10 um devices in series for 40 um of channel
XP_WEAK1 w1 vss vddio vddio sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XP_WEAK2 w2 vss w1 vddio sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XP_WEAK3 w3 vss w2 vddio sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XP_WEAK4 sense vss w3 vddio sg13_hv_pmos w=0.3u l=10u ng=1 m=1

* vdd sense
XN_SENSE sense vdd vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1

* hysteresis, bypasses three of the four while ready is low
XP_HOLD sense ready w1 vddio sg13_hv_pmos w=0.3u l=5u ng=1 m=1

* The weak pull-up cannot keep up with a fast vddio ramp, so a PMOS gate couples sense to vddio.
* Without it ready follows vddio and det stays low up to about 1 V of a 10 us ramp.
XP_CAP vddio sense vddio vddio sg13_hv_pmos w=4u l=2u ng=1 m=1

* ready = !sense, skewed low
XP_READY ready sense vddio vddio sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XN_READY ready sense vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* det = !ready, skewed high
XP_DET det ready vddio vddio sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XN_DET det ready vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1

.ends vdd_detect
