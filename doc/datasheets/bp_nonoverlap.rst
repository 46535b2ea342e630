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
typ_1p20V_3p30V_25C    0.842                     0.956                    0.357              0.442
typ_1p20V_1p60V_25C    2.435                     2.534                    0.756              0.928
slow_1p08V_1p60V_125C  3.319                     3.514                    0.967              1.235
slow_1p08V_3p00V_125C  1.322                     1.473                    0.497              0.603
fast_1p32V_3p60V_m40C  0.586                     0.681                    0.269              0.361
ss_1p08V_3p60V_125C    1.109                     1.257                    0.439              0.538
ss_1p08V_1p60V_m40C    2.513                     2.551                    0.781              0.985
ff_1p32V_1p60V_m40C    1.789                     1.841                    0.609              0.720
ff_1p32V_1p60V_125C    2.503                     2.667                    0.774              0.940
fs_1p32V_1p60V_m40C    2.186                     2.189                    0.714              0.863
fs_1p32V_1p60V_125C    2.935                     3.063                    0.884              1.091
fs_1p32V_3p60V_m40C    0.673                     0.764                    0.311              0.399
sf_1p08V_1p60V_125C    2.822                     3.050                    0.848              1.058
sf_1p08V_3p60V_m40C    0.643                     0.761                    0.295              0.383
=====================  ========================  =======================  =================  =================

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 0.25 ns and a load of 20 fF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap`.

=====================  =======  =========  =========  ====================  ====================  ====================================
Corner                 Arc      Rise (ns)  Fall (ns)  Rise transition (ns)  Fall transition (ns)  Source
=====================  =======  =========  =========  ====================  ====================  ====================================
typ_1p20V_3p30V_25C    p to pg  0.225      0.310      0.160                 0.158                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    n to ng  0.182      0.328      0.160                 0.155                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    p to pg  0.499      0.820      0.373                 0.323                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    n to ng  0.457      0.780      0.370                 0.309                 bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  p to pg  0.665      1.083      0.495                 0.476                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  n to ng  0.613      1.046      0.491                 0.458                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  p to pg  0.316      0.458      0.247                 0.238                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  n to ng  0.274      0.469      0.244                 0.233                 bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  p to pg  0.172      0.234      0.114                 0.119                 bridgepads_fast_1p32V_3p60V_m40C.lib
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
