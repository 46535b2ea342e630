.. python -m bridgepads.upset_report

Upset tolerance of the leaves
=============================

Each leaf is held in every static state of its inputs (bp_nonoverlap never sees p = 0 with n = 1), and a double-exponential current with time constants of 50 ps and 200 ps is injected into every internal node of its extracted netlist. The charge is bisected on a log scale between 0.1 fC and 10 pC, in at most twelve runs, to a resolution of about 1.1 %. The critical charge is the least charge at which an output first crosses half its swing within 3.1 ns. A node that did not upset in the range reads "above 10 pC". A search that drove the node more than 10 V past a rail without an upset, where the kit's junction models stop converging, ends there and reads "none to" that charge.

A node takes charge of the polarity that its diffusions collect: n+ source or drain diffusion in the substrate collects electrons (negative charge), p+ diffusion in an NWell collects holes (positive charge). It takes it only where it moves the node away from the rail it rests on. The nearest sensitive node is the one, among the nodes that upset at either corner, whose source or drain diffusion lies closest, edge to edge.

The study does not model charge collection: there is no mapping from a particle's energy, angle or track to a charge, no charge sharing between diffusions, and no account of the well and substrate resistance. Outputs are unloaded, inputs come from ideal sources, and only static states are studied. The figures rank the nodes of a leaf and compare leaves; they make no claim about a beam test or about silicon.

bp_schmitt
----------

The least critical charge is 12.2 fC at n3 (a=0, negative charge) at typ_1p20V_1p60V_25C, and 8.88 fC at n3 (a=0, negative charge) at slow_1p08V_1p60V_125C. The charges come from `python -m bridgepads.upset bp_schmitt --netlist build/extracted/bp_schmitt.spice --corner CORNER --work build/upset/bp_schmitt/CORNER` (``make upset``), one run per corner, and the distances from `python -m bridgepads.spacing bp_schmitt n1 n2 n3` on build/gds/bp_schmitt.gds.

====  =====  ========  ===============================  =================================  ======================  =============
Node  State  Charge    Qcrit (fC), typ_1p20V_1p60V_25C  Qcrit (fC), slow_1p08V_1p60V_125C  Nearest sensitive node  Distance (um)
====  =====  ========  ===============================  =================================  ======================  =============
n1    a=0    negative  163                              146                                n2                      1.19
n1    a=1    positive  97.3                             84.1                               n2                      1.19
n2    a=0    positive  65.7                             51.3                               n1                      1.19
n2    a=1    negative  39.6                             37                                 n1                      1.19
n3    a=0    negative  12.2                             8.88                               n1                      13.16
n3    a=1    positive  29.2                             20.4                               n1                      13.16
====  =====  ========  ===============================  =================================  ======================  =============

bp_level_up
-----------

The least critical charge is 31.6 fC at x_n (a=0 rst=0, negative charge) at typ_1p20V_1p60V_25C, and 28.3 fC at x_n (a=0 rst=0, negative charge) at slow_1p08V_1p60V_125C. The charges come from `python -m bridgepads.upset bp_level_up --netlist build/extracted/bp_level_up.spice --corner CORNER --work build/upset/bp_level_up/CORNER` (``make upset``), one run per corner, and the distances from `python -m bridgepads.spacing bp_level_up a_n rst_n s_a x x_n` on build/gds/bp_level_up.gds.

=====  =========  ========  ===============================  =================================  ======================  =============
Node   State      Charge    Qcrit (fC), typ_1p20V_1p60V_25C  Qcrit (fC), slow_1p08V_1p60V_125C  Nearest sensitive node  Distance (um)
=====  =========  ========  ===============================  =================================  ======================  =============
a_n    a=0 rst=0  negative  above 10 pC                      above 10 pC                        rst_n                   10.44
a_n    a=0 rst=1  negative  above 10 pC                      above 10 pC                        rst_n                   10.44
a_n    a=1 rst=0  positive  231                              144                                rst_n                   10.44
a_n    a=1 rst=1  positive  above 10 pC                      above 10 pC                        rst_n                   10.44
rst_n  a=0 rst=0  negative  none to 1.51e+03                 none to 1.32e+03                   s_a                     1.19
rst_n  a=0 rst=1  positive  none to 1.48e+03                 none to 1.24e+03                   s_a                     1.19
rst_n  a=1 rst=0  negative  none to 1.51e+03                 none to 1.32e+03                   s_a                     1.19
rst_n  a=1 rst=1  positive  54.2                             46.9                               s_a                     1.19
s_a    a=0 rst=0  positive  above 10 pC                      none to 8.26e+03                   x_n                     0.45
s_a    a=0 rst=1  negative  85                               97.3                               x_n                     0.45
s_a    a=1 rst=0  positive  above 10 pC                      none to 8.45e+03                   x_n                     0.45
s_a    a=1 rst=1  negative  57.4                             53                                 x_n                     0.45
x      a=0 rst=0  positive  219                              125                                s_a                     1.98
x      a=0 rst=1  positive  303                              183                                s_a                     1.98
x      a=1 rst=0  negative  34.2                             30.9                               s_a                     1.98
x      a=1 rst=1  positive  148                              111                                s_a                     1.98
x_n    a=0 rst=0  negative  31.6                             28.3                               s_a                     0.45
x_n    a=0 rst=1  negative  31.6                             28.3                               s_a                     0.45
x_n    a=1 rst=0  positive  156                              95.2                               s_a                     0.45
x_n    a=1 rst=1  negative  31.6                             28.6                               s_a                     0.45
=====  =========  ========  ===============================  =================================  ======================  =============

bp_level_down
-------------

The least critical charge is 39.6 fC at a_n (a=0, negative charge) at typ_1p20V_1p60V_25C, and 28.6 fC at a_n (a=0, negative charge) at slow_1p08V_1p60V_125C. The charges come from `python -m bridgepads.upset bp_level_down --netlist build/extracted/bp_level_down.spice --corner CORNER --work build/upset/bp_level_down/CORNER` (``make upset``), one run per corner, and the distances from `python -m bridgepads.spacing bp_level_down a_n` on build/gds/bp_level_down.gds.

====  =====  ========  ===============================  =================================  =======================  =============
Node  State  Charge    Qcrit (fC), typ_1p20V_1p60V_25C  Qcrit (fC), slow_1p08V_1p60V_125C  Nearest sensitive node   Distance (um)
====  =====  ========  ===============================  =================================  =======================  =============
a_n   a=0    negative  39.6                             28.6                               no other sensitive node
a_n   a=1    positive  76.9                             53                                 no other sensitive node
====  =====  ========  ===============================  =================================  =======================  =============

bp_nonoverlap
-------------

The least critical charge is 23.6 fC at pg_m (p=1 n=1, positive charge) at typ_1p20V_1p60V_25C, and 21.6 fC at pg_m (p=1 n=1, positive charge) at slow_1p08V_1p60V_125C. The charges come from `python -m bridgepads.upset bp_nonoverlap --netlist build/extracted/bp_nonoverlap.spice --corner CORNER --work build/upset/bp_nonoverlap/CORNER` (``make upset``), one run per corner, and the distances from `python -m bridgepads.spacing bp_nonoverlap ng_d ng_m nor_s pg_d pg_m x_n x_p` on build/gds/bp_nonoverlap.gds.

=====  =======  ========  ===============================  =================================  ======================  =============
Node   State    Charge    Qcrit (fC), typ_1p20V_1p60V_25C  Qcrit (fC), slow_1p08V_1p60V_125C  Nearest sensitive node  Distance (um)
=====  =======  ========  ===============================  =================================  ======================  =============
ng_d   p=0 n=0  positive  71                               54.9                               ng_m                    1.54
ng_d   p=1 n=0  positive  none to 1.87e+03                 none to 1.34e+03                   ng_m                    1.54
ng_d   p=1 n=1  negative  none to 2.05e+03                 none to 1.67e+03                   ng_m                    1.54
ng_m   p=0 n=0  negative  24.4                             23.6                               ng_d                    1.54
ng_m   p=1 n=0  negative  none to 569                      none to 486                        ng_d                    1.54
ng_m   p=1 n=1  positive  none to 753                      none to 658                        ng_d                    1.54
nor_s  p=1 n=0  positive  67.9                             56.1                               x_p                     0.45
pg_d   p=0 n=0  positive  none to 843                      none to 720                        ng_m                    1.54
pg_d   p=1 n=0  negative  none to 704                      none to 582                        ng_m                    1.54
pg_d   p=1 n=1  negative  23.9                             22.3                               ng_m                    1.54
pg_m   p=0 n=0  negative  none to 514                      none to 429                        pg_d                    1.54
pg_m   p=1 n=0  positive  none to 696                      none to 602                        pg_d                    1.54
pg_m   p=1 n=1  positive  23.6                             21.6                               pg_d                    1.54
x_n    p=0 n=0  negative  51.9                             44.3                               x_p                     1.19
x_n    p=1 n=0  negative  35                               30.9                               x_p                     1.19
x_n    p=1 n=1  positive  76                               58                                 x_p                     1.19
x_p    p=0 n=0  negative  35.8                             32.3                               nor_s                   0.45
x_p    p=1 n=0  positive  66.4                             53                                 nor_s                   0.45
x_p    p=1 n=1  positive  115                              87                                 nor_s                   0.45
=====  =======  ========  ===============================  =================================  ======================  =============
