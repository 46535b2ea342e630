.. python -m bridgepads.datasheet bp_schmitt --values build/signoff/bridgepads.sim.schmitt/spec/values.csv

bp_schmitt
==========

bp_schmitt is a latch-based Schmitt trigger on vddio whose output is shifted down to vdd.

Ports
-----

=====  =========  ===============  ========
Port   Direction  Supply           Function
=====  =========  ===============  ========
a      input      vddio, pad side
y      output     vdd, core side   y = a
vddio  power
vdd    power
vss    ground
=====  =========  ===============  ========

Specification
-------------

The rows of the specification that bp_schmitt must meet were measured by `signoff sim signoff/bridgepads.toml schmitt` on the extracted netlist, and are read from its spec/values.csv.

=====================  =================================  ==================================  ===========================  =======  ===================
Corner                 Schmitt leaf rising threshold (%)  Schmitt leaf falling threshold (%)  Schmitt leaf hysteresis (%)  Netlist  Source
=====================  =================================  ==================================  ===========================  =======  ===================
Limit                  at most 70                         at least 30                         at least 5
typ_1p20V_3p30V_25C    60.65                              53.01                               7.635                        layout   signoff sim schmitt
typ_1p20V_1p60V_25C    59.25                              45.05                               14.2                         layout   signoff sim schmitt
slow_1p08V_1p60V_125C  62.45                              48.58                               13.87                        layout   signoff sim schmitt
slow_1p08V_3p00V_125C  61.28                              53.85                               7.426                        layout   signoff sim schmitt
fast_1p32V_3p60V_m40C  61.58                              53.55                               8.026                        layout   signoff sim schmitt
ss_1p08V_3p60V_125C    62.31                              55.4                                6.914                        layout   signoff sim schmitt
ss_1p08V_1p60V_m40C    60.93                              38.55                               22.38                        layout   signoff sim schmitt
ff_1p32V_1p60V_m40C    56.26                              43.56                               12.7                         layout   signoff sim schmitt
ff_1p32V_1p60V_125C    60.83                              50.97                               9.855                        layout   signoff sim schmitt
fs_1p32V_1p60V_m40C    55.03                              38.83                               16.19                        layout   signoff sim schmitt
fs_1p32V_1p60V_125C    58.65                              47.45                               11.2                         layout   signoff sim schmitt
fs_1p32V_3p60V_m40C    59.13                              51.3                                7.825                        layout   signoff sim schmitt
sf_1p08V_1p60V_125C    64.11                              52.3                                11.81                        layout   signoff sim schmitt
sf_1p08V_3p60V_m40C    63.18                              54.68                               8.498                        layout   signoff sim schmitt
=====================  =================================  ==================================  ===========================  =======  ===================

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 1 ns and a load of 8 fF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt`.

=====================  ================  ================  ======================  ======================  ==================  ============  ====================================
Corner                 a to y rise (ns)  a to y fall (ns)  y rise transition (ns)  y fall transition (ns)  a capacitance (fF)  Leakage (nW)  Source
=====================  ================  ================  ======================  ======================  ==================  ============  ====================================
typ_1p20V_3p30V_25C    0.555             0.824             0.072                   0.185                   20.85               0.122         bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    1.195             1.136             0.102                   0.186                   18.81               0.121         bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  1.586             1.622             0.154                   0.307                   18.54               0.653         bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  0.765             1.302             0.113                   0.306                   20.19               0.799         bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  0.456             0.510             0.048                   0.112                   21.64               0.315         bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ================  ================  ======================  ======================  ==================  ============  ====================================
