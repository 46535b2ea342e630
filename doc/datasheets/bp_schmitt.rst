.. python -m bridgepads.datasheet bp_schmitt --values build/signoff/bridgepads.sim.schmitt/spec/values.csv

bp_schmitt
==========

bp_schmitt is a latch-based Schmitt trigger on vddio whose output is shifted down to vdd.

The critical charge of every internal node of bp_schmitt is tabulated in doc/upset.rst.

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

The rows of the specification that bp_schmitt must meet were measured by `signoff sim signoff/bridgepads.toml schmitt` on the extracted netlist, and are read from its spec/values.csv. The first table gives each row's worst point: the largest figure of a row with an upper limit or none, the smallest of a row with a lower limit.

==============================  ===========  ======  ===================
Row                             Limit        Worst   At
==============================  ===========  ======  ===================
Schmitt leaf rising threshold   at most 70   64.2 %  sf_1p08V_1p60V_125C
Schmitt leaf falling threshold  at least 30  38.5 %  ss_1p08V_1p60V_m40C
Schmitt leaf hysteresis         at least 5   7.0 %   ss_1p08V_3p60V_125C
==============================  ===========  ======  ===================

=====================  =================================  ==================================  ===========================  =======  ===================
Corner                 Schmitt leaf rising threshold (%)  Schmitt leaf falling threshold (%)  Schmitt leaf hysteresis (%)  Netlist  Source
=====================  =================================  ==================================  ===========================  =======  ===================
Limit                  at most 70                         at least 30                         at least 5
typ_1p20V_3p30V_25C    60.7                               53.0                                7.7                          layout   signoff sim schmitt
typ_1p20V_1p60V_25C    59.3                               45.0                                14.3                         layout   signoff sim schmitt
slow_1p08V_1p60V_125C  62.5                               48.5                                14.0                         layout   signoff sim schmitt
slow_1p08V_3p00V_125C  61.3                               53.8                                7.5                          layout   signoff sim schmitt
fast_1p32V_3p60V_m40C  61.6                               53.5                                8.1                          layout   signoff sim schmitt
ss_1p08V_3p60V_125C    62.4                               55.3                                7.0                          layout   signoff sim schmitt
ss_1p08V_1p60V_m40C    61.0                               38.5                                22.5                         layout   signoff sim schmitt
ff_1p32V_1p60V_m40C    56.3                               43.5                                12.8                         layout   signoff sim schmitt
ff_1p32V_1p60V_125C    60.9                               50.9                                10.0                         layout   signoff sim schmitt
fs_1p32V_1p60V_m40C    55.1                               38.8                                16.3                         layout   signoff sim schmitt
fs_1p32V_1p60V_125C    58.7                               47.4                                11.3                         layout   signoff sim schmitt
fs_1p32V_3p60V_m40C    59.1                               51.3                                7.9                          layout   signoff sim schmitt
sf_1p08V_1p60V_125C    64.2                               52.3                                11.9                         layout   signoff sim schmitt
sf_1p08V_3p60V_m40C    63.2                               54.7                                8.5                          layout   signoff sim schmitt
=====================  =================================  ==================================  ===========================  =======  ===================

The voltage across the LV PMOS passes the 1.45 V rating at the 3.6 V, -40 C corners. This is an
open case in signoff/pending.

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 1 ns and a load of 8 fF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard`.

=====================  ================  ================  ======================  ======================  ====================================
Corner                 a to y rise (ns)  a to y fall (ns)  y rise transition (ns)  y fall transition (ns)  Source
=====================  ================  ================  ======================  ======================  ====================================
typ_1p20V_3p30V_25C    0.555             0.824             0.072                   0.185                   bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    1.195             1.136             0.102                   0.186                   bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  1.586             1.622             0.154                   0.307                   bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  0.765             1.302             0.113                   0.306                   bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  0.456             0.510             0.048                   0.112                   bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ================  ================  ======================  ======================  ====================================

=====================  ==================  ============  ====================================
Corner                 a capacitance (fF)  Leakage (nW)  Source
=====================  ==================  ============  ====================================
typ_1p20V_3p30V_25C    20.85               0.122         bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    18.81               0.121         bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  18.54               0.653         bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  20.19               0.799         bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  21.64               0.315         bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ==================  ============  ====================================
