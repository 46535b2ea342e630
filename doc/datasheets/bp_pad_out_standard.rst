.. python -m bridgepads.datasheet bp_pad_out_standard --values doc/reports/out_standard_values.csv

bp_pad_out_standard
===================

bp_pad_out_standard is the standard three-state output pad: c2p and c2p_en are gated on vdd, shifted up to vddio, passed through bp_nonoverlap and drive the output pair, and a vdd detector keeps the pad in high impedance while vdd is absent.

The output NMOS is 105 um wide (12 fingers of 8.75 um) and the output PMOS 396 um (36 fingers of 11 um), both sg13_hv at L = 0.6 um with their gates driven to vddio. The schematic sizing study (doc/reports/output_pair_sizing.txt) found that 70 um of NMOS and 210 um of PMOS just hold VOL and vddio less VOH at 0.4 V with 3 mA at slow_1p08V_1p60V_125C, so the NMOS takes half as much again. The PMOS was widened past the 315 um that the study recommends, so that the rising delay into 30 pF at typ_1p20V_3p30V_25C comes under that of the kit's sg13g2_IOPadTriOut30mA, whose own schematic was timed on a trial deck of the same stimulus.

Each output gate is driven by two sg13_hv inverters. The first is 20/10 um (PMOS/NMOS), the load that bp_nonoverlap is characterised into. The second is 60/30 um for the PMOS gate and 24/12 um for the NMOS gate. A 2 um NMOS holds the NMOS gate low while det is high. An 18 by 18 um MIM from det to vddio lets det follow vddio from 0 V, so that both shifters are reset before a latch that starts set can turn an output transistor on.

The primary protection from the pad to vss is the drain junction of a 35 um sg13_hv NMOS whose gate sits on vss, drawn in the output NMOS's guard rings. The kit's dantenna model jumps by two decades of current near 0.1 V of reverse bias, where a low pad sits, and stops ngspice at the 125 C corners. The pad to vddio diode is a dpantenna, 24 by 1.2 um.

The frame's bands, pins, stub and keep-outs are the template's. The pad moves the boundaries between its zones as follows.

.. list-table::
   :header-rows: 1

   * - Zone
     - y (um)
     - Area (um2)
     - Holds
   * - driver
     - 3 to 84
     - 6,480
     - output NMOS with the gate-grounded NMOS next to the stub, the vdd detector, output PMOS and the P diode
   * - HV logic
     - 84 to 149
     - 5,200
     - bp_nonoverlap and the gate drivers with the detector's MIM over them, then both bp_level_up
   * - LV logic
     - 149 to 177
     - 2,240
     - the gating of c2p with c2p_en (c4m-flexcell and2_x1, inv_x1 and tie)

Ports
-----

======  =========  ===============  =======================================
Port    Direction  Supply           Function
======  =========  ===============  =======================================
c2p     input      vdd, core side
c2p_en  input      vdd, core side
pad     inout      vddio, pad side  pad = c2p, high impedance while !c2p_en
vddio   power
vdd     power
vss     ground
======  =========  ===============  =======================================

Specification
-------------

The run `signoff sim signoff/bridgepads.toml out_standard`, whose spec/values.csv is committed as doc/reports/out_standard_values.csv and compared with the sign-off run's own by `make test`, wrote no figure of the rows of bp_pad_out_standard, because at least one point of its bench stopped in ngspice. The rows stay in signoff/pending with the points that stopped.

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 0.25 ns and a load of 30 pF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_nonoverlap bp_pad_out_standard`.

An enable arc starts from a pad parked at the other rail. A disabled pad floats, so the disable arc is timed to the gate of the output transistor that drove the pad, when the gate comes within 10 % of the rail that turns the transistor off, and its transitions are those of that gate. Its Rise columns are the release of a low pad and its Fall columns that of a high pad (0 to Z and 1 to Z).

=====================  ======================  =========  =========  ====================  ====================  ====================================
Corner                 Arc                     Rise (ns)  Fall (ns)  Rise transition (ns)  Fall transition (ns)  Source
=====================  ======================  =========  =========  ====================  ====================  ====================================
typ_1p20V_3p30V_25C    c2p to pad              3.317      3.029      1.859                 2.095                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    c2p_en to pad, enable   2.544      2.223      1.859                 2.097                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    c2p_en to pad, disable  1.660      1.306      0.164                 0.266                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    c2p to pad              8.286      7.084      4.861                 4.964                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    c2p_en to pad, enable   6.116      4.755      4.859                 4.972                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    c2p_en to pad, disable  3.399      2.343      0.281                 0.545                 bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  c2p to pad              11.278     10.101     6.282                 7.560                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  c2p_en to pad, enable   8.277      6.936      6.280                 7.546                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  c2p_en to pad, disable  4.802      3.261      0.414                 0.709                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  c2p to pad              5.346      4.859      2.868                 3.295                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  c2p_en to pad, enable   4.183      3.676      2.869                 3.295                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  c2p_en to pad, disable  2.731      2.149      0.228                 0.399                 bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  c2p to pad              2.284      2.098      1.300                 1.484                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  c2p_en to pad, enable   1.730      1.517      1.301                 1.486                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  c2p_en to pad, disable  1.149      0.893      0.134                 0.194                 bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ======================  =========  =========  ====================  ====================  ====================================

=====================  ====================  =======================  ====================  ============  ====================================
Corner                 c2p capacitance (fF)  c2p_en capacitance (fF)  pad capacitance (pF)  Leakage (nW)  Source
=====================  ====================  =======================  ====================  ============  ====================================
typ_1p20V_3p30V_25C    13.16                 9.77                     0.27                  2530          bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    13.16                 9.77                     0.28                  179           bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  12.87                 9.57                     0.29                  140           bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  12.86                 9.57                     0.28                  1300          bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  13.47                 9.98                     0.26                  4470          bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ====================  =======================  ====================  ============  ====================================
