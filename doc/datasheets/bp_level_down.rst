.. python -m bridgepads.datasheet bp_level_down

bp_level_down
=============

bp_level_down is a level shifter from vddio down to vdd, which makes N_EN from P_D in the improved pad: an HV inverter on vdd reads a and an LV inverter drives y.

The HV inverter is powered from vdd, so no current flows from vddio into the cell. vddio only
sets the swing of a, and the cell has no device on it. The vddio pin is there so that Liberty
can relate a to its supply.

The output stage is a flexcell inv_x4 although an inv_x1 could drive the load. Its gates hold
a_n steady against the edges of a, which couple in through the HV devices. With inv_x2, a_n
rose 0.16 V over vdd at fs_1p32V_3p60V_m40C and 1.48 V stood across the LV NMOS gate. The LV
stress column gives the figure with inv_x4, which must stay at or under 1.45 V.

y is defined as follows while a supply is missing or ramping.

* With vdd and vddio up, y follows a.
* With vddio missing and vdd up, a comes from an unpowered bp_level_up and sits near 0 V. The HV
  inverter holds a_n at vdd, so y is driven low. While vddio ramps, y stays low until a passes
  the HV NMOS threshold, at 0.42 to 0.67 V of vddio in the bench (the on and off columns).
  With a low, y stays under 11 uV through the vddio ramps, which the table prints as 0.000.
* With vdd missing, y has no supply and is not driven. The drain junctions of the LV inverter
  keep it within a diode drop of vss, and the improved pad's vdd detector holds N_G low by
  itself.
* While vdd ramps with a low, y is not held low. The LV PMOS turns on at a lower vdd than the
  HV PMOS, so y rises with vdd until a_n has caught up. The y peak columns give how far, at
  most 0.35 V at sf_1p08V_3p60V_m40C. In the bench logs (the time of vdd_10us_max and
  vdd_1ms_max) every peak came at a vdd of 0.56 V or less, below the 0.6 V or so at which the
  pad's vdd detector releases N_G. The two have not been simulated together yet, so the
  improved pad's power-up bench must show that N_G stays low.

The HV inverter switches near 0.6 V of a at every vddio, far below 50 % of vddio. A slow
rising edge on a therefore lifts y before a reaches 50 % of vddio, and Liberty gives negative
rise delays at 2.5 ns input transitions. A slow falling edge reaches the switching point late,
and the fall delay grows with the transition.

The critical charge of every internal node of bp_level_down is tabulated in doc/upset.rst.

Ports
-----

=====  =========  ================  ========
Port   Direction  Supply            Function
=====  =========  ================  ========
a      input      vddio, core side
y      output     vdd, core side    y = a
vddio  power
vdd    power
vss    ground
=====  =========  ================  ========

Switching and supply ramps
--------------------------

y drives one input of a flexcell nand2_x1 (1.45/0.13 um PMOS and 1.46/0.13 um NMOS, with the other input high) and 0.1 fF for 1 um of Metal1, the N_G gating of the improved pad. The Load column is the charge that this load takes on the rising edge of y until y passes 50 % of vdd, divided by half of vdd, which is the capacitance that Liberty is read at. Delays run from a at 50 % of vddio to y at 50 % of vdd, with 0.25 ns edges (10 % to 90 %) over the whole vddio swing on a. For the ramps, one supply rises from 0 V in 10 us or 1 ms, holds and falls again in the same time while the other stays up. The y peak columns give the highest y with a low, and the on and off columns the vddio at which y passes 50 % of vdd with a following vddio. The LV stress column is the largest voltage between two terminals of an LV device in every run of the bench. The figures were measured by `python -m bridgepads.bench level_down` (benches/level_down.sp) on the extracted netlist and are read from build/benches/level_down.csv.

=====================  ================  ================  =========  =====================  ====================  =======================  ======================  ===================  ====================  ==================  ===================  =============
Corner                 a to y rise (ns)  a to y fall (ns)  Load (fF)  y peak, vdd 10 us (V)  y peak, vdd 1 ms (V)  y peak, vddio 10 us (V)  y peak, vddio 1 ms (V)  on, vddio 10 us (V)  off, vddio 10 us (V)  on, vddio 1 ms (V)  off, vddio 1 ms (V)  LV stress (V)
=====================  ================  ================  =========  =====================  ====================  =======================  ======================  ===================  ====================  ==================  ===================  =============
typ_1p20V_3p30V_25C    0.071             0.489             4          0.198                  0.095                 0.000                    0.000                   0.617                0.583                 0.601               0.599                1.334
typ_1p20V_1p60V_25C    0.209             0.457             4          0.198                  0.095                 0.000                    0.000                   0.611                0.590                 0.601               0.600                1.297
slow_1p08V_1p60V_125C  0.271             0.663             4          0.104                  0.025                 0.000                    0.000                   0.588                0.560                 0.575               0.573                1.187
slow_1p08V_3p00V_125C  0.125             0.702             4          0.104                  0.025                 0.000                    0.000                   0.595                0.553                 0.575               0.573                1.238
fast_1p32V_3p60V_m40C  0.034             0.345             4          0.257                  0.172                 0.000                    0.000                   0.635                0.621                 0.628               0.628                1.434
ss_1p08V_3p60V_125C    0.097             0.712             4          0.104                  0.025                 0.000                    0.000                   0.597                0.551                 0.575               0.573                1.255
ss_1p08V_1p60V_m40C    0.221             0.911             4          0.291                  0.221                 0.000                    0.000                   0.653                0.418                 0.558               0.521                1.183
ff_1p32V_1p60V_m40C    0.169             0.313             4          0.257                  0.172                 0.000                    0.000                   0.632                0.624                 0.628               0.628                1.403
ff_1p32V_1p60V_125C    0.218             0.312             5          0.065                  0.029                 0.000                    0.000                   0.669                0.663                 0.666               0.666                1.396
fs_1p32V_1p60V_m40C    0.185             0.393             4          0.197                  0.103                 0.000                    0.000                   0.617                0.600                 0.609               0.608                1.411
fs_1p32V_1p60V_125C    0.238             0.374             4          0.030                  0.007                 0.000                    0.000                   0.644                0.636                 0.640               0.640                1.404
fs_1p32V_3p60V_m40C    0.044             0.424             4          0.197                  0.103                 0.000                    0.000                   0.623                0.594                 0.609               0.608                1.440
sf_1p08V_1p60V_125C    0.241             0.507             4          0.119                  0.071                 0.000                    0.000                   0.606                0.590                 0.599               0.598                1.179
sf_1p08V_3p60V_m40C    0.051             0.630             4          0.349                  0.270                 0.000                    0.000                   0.640                0.484                 0.574               0.559                1.218
=====================  ================  ================  =========  =====================  ====================  =======================  ======================  ===================  ====================  ==================  ===================  =============

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 0.25 ns and a load of 8 fF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard`.

=====================  ================  ================  ======================  ======================  ====================================
Corner                 a to y rise (ns)  a to y fall (ns)  y rise transition (ns)  y fall transition (ns)  Source
=====================  ================  ================  ======================  ======================  ====================================
typ_1p20V_3p30V_25C    0.075             0.493             0.045                   0.140                   bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    0.214             0.462             0.059                   0.140                   bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  0.280             0.671             0.091                   0.220                   bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  0.132             0.711             0.065                   0.220                   bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  0.037             0.347             0.033                   0.087                   bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ================  ================  ======================  ======================  ====================================

=====================  ==================  ============  ====================================
Corner                 a capacitance (fF)  Leakage (nW)  Source
=====================  ==================  ============  ====================================
typ_1p20V_3p30V_25C    10.28               0.485         bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    9.73                0.485         bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  9.34                2.47          bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  9.91                2.47          bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  10.77               1.25          bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ==================  ============  ====================================
