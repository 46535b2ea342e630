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
typ_1p20V_3p30V_25C    0.457             0.954             0.522               0.926               0.873               0.813               66
typ_1p20V_1p60V_25C    0.600             1.952             0.647               2.127               2.080               1.679               58
slow_1p08V_1p60V_125C  0.857             2.832             0.931               3.047               2.888               2.302               56
slow_1p08V_3p00V_125C  0.809             1.625             0.905               1.588               1.294               1.387               63
fast_1p32V_3p60V_m40C  0.306             0.645             0.342               0.632               0.659               0.556               70
ss_1p08V_3p60V_125C    0.921             1.620             0.999               1.592               1.123               1.429               65
ss_1p08V_1p60V_m40C    0.715             2.204             0.817               2.335               2.183               1.933               54
ff_1p32V_1p60V_m40C    0.458             1.387             0.485               1.517               1.537               1.268               61
ff_1p32V_1p60V_125C    0.570             1.941             0.585               2.119               2.141               1.579               63
fs_1p32V_1p60V_m40C    0.551             1.761             0.601               1.942               1.883               1.621               57
fs_1p32V_1p60V_125C    0.667             2.358             0.708               2.586               2.519               1.945               59
fs_1p32V_3p60V_m40C    0.350             0.761             0.415               0.726               0.744               0.647               67
sf_1p08V_1p60V_125C    0.734             2.312             0.761               2.499               2.443               1.866               60
sf_1p08V_3p60V_m40C    0.700             1.084             0.725               1.087               0.715               0.992               67
=====================  ================  ================  ==================  ==================  ==================  ==================  =========

Power-up
--------

vddio ramps from 0 V to the corner's vddio in 10 us or 1 ms while vdd and a stay at 0 V and rst follows vddio. The outputs carry the switching bench's load, and 50 fF more on the output that the Case column names. End values are taken at 1.1 times the ramp time. The peak of y and the most that y_n lags behind vddio are taken over the whole ramp, in % of the final vddio. The figures were measured by `python -m bridgepads.bench level_up_powerup` (benches/level_up_powerup.sp) on the extracted netlist and are read from build/benches/level_up_powerup.csv.

=====================  =============  ==========  ===========  =========  ===========  =========  ===========
Corner                 Case           y peak (%)  y_n lag (%)  y end (%)  y_n end (%)  x end (%)  x_n end (%)
=====================  =============  ==========  ===========  =========  ===========  =========  ===========
typ_1p20V_3p30V_25C    10us y heavy   5.3         5.2          0.0        100.0        0.0        100.0
typ_1p20V_3p30V_25C    10us yn heavy  11.3        10.8         0.0        100.0        0.0        100.0
typ_1p20V_3p30V_25C    1ms y heavy    3.7         3.0          0.0        100.0        0.0        100.0
typ_1p20V_3p30V_25C    1ms yn heavy   7.2         6.4          0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    10us y heavy   10.4        10.0         0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    10us yn heavy  21.9        20.9         0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    1ms y heavy    7.1         5.4          0.0        100.0        0.0        100.0
typ_1p20V_1p60V_25C    1ms yn heavy   13.6        11.7         0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  10us y heavy   9.9         6.0          0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  10us yn heavy  18.9        14.7         0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  1ms y heavy    5.9         0.8          0.0        100.0        0.0        100.0
slow_1p08V_1p60V_125C  1ms yn heavy   8.5         2.7          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  10us y heavy   5.6         3.8          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  10us yn heavy  10.8        8.7          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  1ms y heavy    3.4         0.6          0.0        100.0        0.0        100.0
slow_1p08V_3p00V_125C  1ms yn heavy   5.3         2.1          0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  10us y heavy   4.4         5.0          0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  10us yn heavy  10.5        10.3         0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  1ms y heavy    3.5         3.6          0.0        100.0        0.0        100.0
fast_1p32V_3p60V_m40C  1ms yn heavy   7.6         7.4          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    10us y heavy   4.7         3.3          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    10us yn heavy  9.2         7.5          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    1ms y heavy    2.9         0.6          0.0        100.0        0.0        100.0
ss_1p08V_3p60V_125C    1ms yn heavy   4.6         1.9          0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    10us y heavy   11.9        13.9         0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    10us yn heavy  29.6        29.0         0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    1ms y heavy    9.9         10.8         0.0        100.0        0.0        100.0
ss_1p08V_1p60V_m40C    1ms yn heavy   23.2        22.5         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    10us y heavy   9.5         10.7         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    10us yn heavy  22.4        22.1         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    1ms y heavy    7.5         7.5          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_m40C    1ms yn heavy   15.8        15.5         0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    10us y heavy   6.4         3.0          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    10us yn heavy  11.2        7.9          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    1ms y heavy    3.9         0.4          0.0        100.0        0.0        100.0
ff_1p32V_1p60V_125C    1ms yn heavy   4.1         0.7          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    10us y heavy   11.0        12.0         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    10us yn heavy  26.3        25.8         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    1ms y heavy    8.9         9.0          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_m40C    1ms yn heavy   19.2        19.3         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    10us y heavy   7.7         5.5          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    10us yn heavy  13.4        11.3         0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    1ms y heavy    5.0         1.1          0.0        100.0        0.0        100.0
fs_1p32V_1p60V_125C    1ms yn heavy   6.2         2.2          0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    10us y heavy   5.1         5.6          0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    10us yn heavy  12.3        12.0         0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    1ms y heavy    4.1         4.2          0.0        100.0        0.0        100.0
fs_1p32V_3p60V_m40C    1ms yn heavy   9.1         9.1          0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    10us y heavy   9.4         3.4          0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    10us yn heavy  17.2        11.0         0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    1ms y heavy    6.4         0.3          0.0        100.0        0.0        100.0
sf_1p08V_1p60V_125C    1ms yn heavy   7.2         1.0          0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    10us y heavy   5.0         5.9          0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    10us yn heavy  12.0        12.2         0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    1ms y heavy    4.2         4.4          0.0        100.0        0.0        100.0
sf_1p08V_3p60V_m40C    1ms yn heavy   9.3         9.1          0.0        100.0        0.0        100.0
=====================  =============  ==========  ===========  =========  ===========  =========  ===========

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 0.25 ns and a load of 20 fF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard`.

=====================  ==========  =========  =========  ====================  ====================  ====================================
Corner                 Arc         Rise (ns)  Fall (ns)  Rise transition (ns)  Fall transition (ns)  Source
=====================  ==========  =========  =========  ====================  ====================  ====================================
typ_1p20V_3p30V_25C    a to y      0.366      0.885      0.167                 0.237                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    a to y_n    0.426      0.849      0.164                 0.249                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    rst to y    0.656      0.747      0.178                 0.236                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    rst to y_n  0.177      1.119      0.135                 0.247                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    a to y      0.412      1.792      0.310                 0.486                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    a to y_n    0.459      1.952      0.301                 0.516                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    rst to y    1.422      1.857      0.327                 0.480                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    rst to y_n  0.421      2.776      0.316                 0.510                 bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  a to y      0.626      2.600      0.421                 0.716                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  a to y_n    0.702      2.796      0.405                 0.762                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  rst to y    2.002      2.587      0.446                 0.711                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  rst to y_n  0.553      3.948      0.420                 0.755                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  a to y      0.655      1.533      0.324                 0.364                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  a to y_n    0.750      1.466      0.310                 0.384                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  rst to y    1.169      1.120      0.342                 0.360                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  rst to y_n  0.256      1.959      0.205                 0.382                 bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  a to y      0.243      0.585      0.102                 0.176                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  a to y_n    0.272      0.575      0.100                 0.184                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  rst to y    0.428      0.558      0.108                 0.174                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  rst to y_n  0.128      0.745      0.097                 0.182                 bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ==========  =========  =========  ====================  ====================  ====================================

=====================  ==================  ====================  ============  ====================================
Corner                 a capacitance (fF)  rst capacitance (fF)  Leakage (nW)  Source
=====================  ==================  ====================  ============  ====================================
typ_1p20V_3p30V_25C    28.48               12.64                 0.076         bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    25.84               11.72                 0.0714        bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  24.86               11.50                 0.822         bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  27.25               12.29                 1.19          bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  30.09               13.04                 0.103         bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ==================  ====================  ============  ====================================
