.. python -m bridgepads.datasheet bp_level_up

bp_level_up
===========

bp_level_up is a level shifter from vdd up to vddio, whose reset input rst, on vddio, holds y low and y_n high while vdd is absent.

The critical charge of every internal node of bp_level_up is tabulated in doc/upset.rst.

Ports
-----

=====  =========  ================  ==============
Port   Direction  Supply            Function
=====  =========  ================  ==============
a      input      vdd, core side
rst    input      vddio, core side
y      output     vddio, core side  y = a & !rst
y_n    output     vddio, core side  y_n = !a | rst
vddio  power
vdd    power
vss    ground
=====  =========  ================  ==============

Switching
---------

Each output drives the gate of an sg13_hv inverter of 20/0.45 um PMOS and 10/0.45 um NMOS, the P-gate driver stage assumed for the pads. The Load column is the charge that this gate takes on the first rising edge of y, divided by vddio. Delays run from 50 % of the input's swing to 50 % of vddio, with 0.25 ns edges on a and 0.5 ns edges on rst. The figures were measured by `python -m bridgepads.bench level_up` (benches/level_up.sp) on the extracted netlist and are read from build/benches/level_up.csv.

=====================  ================  ================  ==================  ==================  ==================  ==================  =========
Corner                 a to y rise (ns)  a to y fall (ns)  a to y_n rise (ns)  a to y_n fall (ns)  rst to y fall (ns)  rst to y rise (ns)  Load (fF)
=====================  ================  ================  ==================  ==================  ==================  ==================  =========
typ_1p20V_3p30V_25C    0.485             0.854             0.544               0.828               0.758               0.737               66
typ_1p20V_1p60V_25C    0.595             1.638             0.642               1.730               2.027               1.398               58
slow_1p08V_1p60V_125C  0.856             2.358             0.933               2.465               2.619               1.927               56
slow_1p08V_3p00V_125C  0.958             1.516             1.007               1.519               1.082               1.356               63
fast_1p32V_3p60V_m40C  0.314             0.564             0.348               0.549               0.583               0.491               70
ss_1p08V_3p60V_125C    1.255             1.579             1.202               1.649               0.919               1.563               65
ss_1p08V_1p60V_m40C    0.714             1.862             0.822               1.901               1.922               1.599               54
ff_1p32V_1p60V_m40C    0.454             1.181             0.480               1.244               1.628               1.066               61
ff_1p32V_1p60V_125C    0.565             1.615             0.579               1.729               2.282               1.338               63
fs_1p32V_1p60V_m40C    0.546             1.451             0.594               1.526               1.942               1.347               57
fs_1p32V_1p60V_125C    0.661             1.913             0.700               2.036               2.630               1.636               59
fs_1p32V_3p60V_m40C    0.356             0.651             0.421               0.610               0.644               0.564               67
sf_1p08V_1p60V_125C    0.733             1.974             0.761               2.095               2.282               1.575               60
sf_1p08V_3p60V_m40C    1.063             1.129             0.924               1.264               0.599               1.179               67
=====================  ================  ================  ==================  ==================  ==================  ==================  =========

Power-up
--------

vddio ramps from 0 V to the corner's vddio in 10 us or 1 ms while vdd and a stay at 0 V and rst follows vddio. The outputs carry the switching bench's load, and 50 fF more on the output that the Case column names. End values are taken at 1.1 times the ramp time. The peak of y and the most that y_n lags behind vddio are taken over the whole ramp, in % of the final vddio. The figures were measured by `python -m bridgepads.bench level_up_powerup` (benches/level_up_powerup.sp) on the extracted netlist and are read from build/benches/level_up_powerup.csv.

=====================  =============  ==========  ===========  =========  ===========  =========  ===========
Corner                 Case           y peak (%)  y_n lag (%)  y end (%)  y_n end (%)  x end (%)  x_n end (%)
=====================  =============  ==========  ===========  =========  ===========  =========  ===========
typ_1p20V_3p30V_25C    10us y heavy   5.2         5.1          0.0        100.0        0.0        100.0
typ_1p20V_3p30V_25C    10us yn heavy  11.1        10.9         0.0        100.0        0.0        100.0
typ_1p20V_3p30V_25C    1ms y heavy    3.6         3.0          0.0        100.0        0.0        100.0
typ_1p20V_3p30V_25C    1ms yn heavy   7.1         6.4          0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    10us y heavy   10.3        9.9          0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    10us yn heavy  21.6        21.0         0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    1ms y heavy    6.8         5.4          0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    1ms yn heavy   13.3        11.9         0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  10us y heavy   9.0         6.2          0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  10us yn heavy  17.9        15.0         0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  1ms y heavy    5.3         0.8          0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  1ms yn heavy   8.0         2.8          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  10us y heavy   5.1         3.8          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  10us yn heavy  10.3        8.9          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  1ms y heavy    3.0         0.6          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  1ms yn heavy   4.9         2.2          0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  10us y heavy   4.6         4.9          0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  10us yn heavy  10.7        10.3         0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  1ms y heavy    3.7         3.5          0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  1ms yn heavy   7.7         7.4          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    10us y heavy   4.4         3.3          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    10us yn heavy  8.8         7.7          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    1ms y heavy    2.5         0.6          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    1ms yn heavy   4.3         2.0          0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    10us y heavy   11.7        13.5         0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    10us yn heavy  29.2        29.1         0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    1ms y heavy    9.7         10.5         0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    1ms yn heavy   22.8        22.6         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    10us y heavy   9.9         10.4         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    10us yn heavy  23.0        22.1         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    1ms y heavy    8.0         7.3          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    1ms yn heavy   16.2        15.5         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    10us y heavy   6.4         3.0          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    10us yn heavy  11.2        7.9          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    1ms y heavy    4.9         0.4          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    1ms yn heavy   5.1         0.7          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    10us y heavy   10.9        11.6         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    10us yn heavy  26.2        25.7         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    1ms y heavy    8.8         8.7          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    1ms yn heavy   19.0        19.2         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    10us y heavy   7.0         5.5          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    10us yn heavy  12.4        11.4         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    1ms y heavy    5.1         1.1          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    1ms yn heavy   6.3         2.2          0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    10us y heavy   5.0         5.4          0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    10us yn heavy  12.2        11.9         0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    1ms y heavy    4.1         4.1          0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    1ms yn heavy   9.0         9.1          0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    10us y heavy   8.9         3.4          0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    10us yn heavy  17.0        11.3         0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    1ms y heavy    6.7         0.3          0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    1ms yn heavy   7.5         1.0          0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    10us y heavy   5.1         5.7          0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    10us yn heavy  12.1        12.3         0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    1ms y heavy    4.3         4.3          0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    1ms yn heavy   9.4         9.2          0.0        100.0        0.0        100.0
=====================  =============  ==========  ===========  =========  ===========  =========  ===========

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 0.25 ns and a load of 20 fF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap bp_pad_out_standard`.

=====================  ==========  =========  =========  ====================  ====================  ====================================
Corner                 Arc         Rise (ns)  Fall (ns)  Rise transition (ns)  Fall transition (ns)  Source
=====================  ==========  =========  =========  ====================  ====================  ====================================
typ_1p20V_3p30V_25C    a to y      0.389      0.799      0.184                 0.178                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    a to y_n    0.444      0.764      0.173                 0.186                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    rst to y    0.578      0.646      0.191                 0.181                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    rst to y_n  0.176      0.932      0.132                 0.186                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    a to y      0.404      1.506      0.310                 0.370                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    a to y_n    0.452      1.600      0.296                 0.390                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    rst to y    1.139      1.838      0.322                 0.379                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    rst to y_n  0.408      2.214      0.309                 0.389                 bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  a to y      0.618      2.171      0.425                 0.540                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  a to y_n    0.699      2.272      0.403                 0.569                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  rst to y    1.624      2.367      0.444                 0.550                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  rst to y_n  0.538      3.131      0.412                 0.568                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  a to y      0.776      1.444      0.401                 0.271                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  a to y_n    0.832      1.414      0.354                 0.283                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  rst to y    1.127      0.933      0.400                 0.273                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  rst to y_n  0.251      1.725      0.200                 0.283                 bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  a to y      0.251      0.515      0.106                 0.132                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  a to y_n    0.277      0.503      0.102                 0.137                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  rst to y    0.365      0.495      0.111                 0.135                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  rst to y_n  0.130      0.606      0.096                 0.138                 bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ==========  =========  =========  ====================  ====================  ====================================

=====================  ==================  ====================  ============  ====================================
Corner                 a capacitance (fF)  rst capacitance (fF)  Leakage (nW)  Source
=====================  ==================  ====================  ============  ====================================
typ_1p20V_3p30V_25C    28.66               12.53                 0.0755        bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    25.82               11.61                 0.0713        bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  24.86               11.39                 0.805         bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  27.44               12.17                 1.15          bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  30.27               12.92                 0.104         bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ==================  ====================  ============  ====================================
