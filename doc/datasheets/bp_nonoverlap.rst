.. python -m bridgepads.datasheet bp_nonoverlap

bp_nonoverlap
=============

bp_nonoverlap is the break-before-make stage of the standard pad on vddio: pg follows p and ng follows n, but the PMOS gate pg falls only after ng has fallen and ng rises only after pg has risen.

The critical charge of every internal node of bp_nonoverlap is tabulated in doc/upset.rst.

Ports
-----

=====  =========  ================  ========
Port   Direction  Supply            Function
=====  =========  ================  ========
p      input      vddio, core side
n      input      vddio, core side
pg     output     vddio, core side  pg = p
ng     output     vddio, core side  ng = n
vddio  power
vss    ground
=====  =========  ================  ========

Break before make
-----------------

Each output drives the gate of an sg13_hv inverter of 20/0.45 um PMOS and 10/0.45 um NMOS, the first driver stage assumed for the standard pad. p and n switch together with 0.5 ns edges, as two level shifters would drive them. On a falling output pg must rise before ng rises, and on a rising output ng must fall before pg falls. Each gap runs between the 50 % crossings of the two gates and must be at least 0.2 ns, the pads' own dead-time limit. The figures were measured by `python -m bridgepads.bench nonoverlap` (benches/nonoverlap.sp) on the extracted netlist and are read from build/benches/nonoverlap.csv.

=====================  ========================  =======================  =================  =================
Corner                 Gap, output falling (ns)  Gap, output rising (ns)  p to pg rise (ns)  n to ng fall (ns)
=====================  ========================  =======================  =================  =================
typ_1p20V_3p30V_25C    0.843                     0.788                    0.357              0.442
typ_1p20V_1p60V_25C    2.436                     2.202                    0.757              0.929
slow_1p08V_1p60V_125C  3.320                     3.045                    0.968              1.235
slow_1p08V_3p00V_125C  1.322                     1.232                    0.499              0.603
fast_1p32V_3p60V_m40C  0.586                     0.555                    0.269              0.361
ss_1p08V_3p60V_125C    1.109                     1.035                    0.440              0.538
ss_1p08V_1p60V_m40C    2.514                     2.241                    0.781              0.985
ff_1p32V_1p60V_m40C    1.789                     1.609                    0.610              0.720
ff_1p32V_1p60V_125C    2.504                     2.305                    0.775              0.940
fs_1p32V_1p60V_m40C    2.187                     1.958                    0.715              0.863
fs_1p32V_1p60V_125C    2.936                     2.695                    0.885              1.091
fs_1p32V_3p60V_m40C    0.673                     0.631                    0.312              0.399
sf_1p08V_1p60V_125C    2.823                     2.597                    0.849              1.058
sf_1p08V_3p60V_m40C    0.643                     0.612                    0.296              0.383
=====================  ========================  =======================  =================  =================

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 0.25 ns and a load of 20 fF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard`.

=====================  =======  =========  =========  ====================  ====================  ====================================
Corner                 Arc      Rise (ns)  Fall (ns)  Rise transition (ns)  Fall transition (ns)  Source
=====================  =======  =========  =========  ====================  ====================  ====================================
typ_1p20V_3p30V_25C    p to pg  0.226      0.306      0.160                 0.157                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    n to ng  0.182      0.328      0.159                 0.154                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    p to pg  0.499      0.801      0.372                 0.317                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    n to ng  0.457      0.780      0.369                 0.309                 bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  p to pg  0.666      1.061      0.494                 0.469                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  n to ng  0.613      1.046      0.490                 0.458                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  p to pg  0.317      0.451      0.246                 0.236                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  n to ng  0.274      0.469      0.243                 0.233                 bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  p to pg  0.173      0.231      0.113                 0.118                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  n to ng  0.125      0.257      0.113                 0.115                 bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  =======  =========  =========  ====================  ====================  ====================================

=====================  ==================  ==================  ============  ====================================
Corner                 p capacitance (fF)  n capacitance (fF)  Leakage (nW)  Source
=====================  ==================  ==================  ============  ====================================
typ_1p20V_3p30V_25C    7.68                9.39                0.00395       bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    6.94                8.57                0.000776      bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  6.82                8.39                0.219         bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  7.43                9.08                0.526         bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  7.97                9.74                0.0181        bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ==================  ==================  ============  ====================================
