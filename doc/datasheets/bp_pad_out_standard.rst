.. python -m bridgepads.datasheet bp_pad_out_standard --values doc/reports/out_standard_values.csv --compare doc/reports/compare_bp_pad_out_standard.csv

bp_pad_out_standard
===================

bp_pad_out_standard is the standard three-state output pad: c2p and c2p_en are gated on vdd, shifted up to vddio, passed through bp_nonoverlap and drive the output pair, and a vdd detector keeps the pad in high impedance while vdd is absent.

The output NMOS is 105 um wide (12 fingers of 8.75 um) and the output PMOS 396 um (36 fingers of 11 um), both sg13_hv at L = 0.6 um with their gates driven to vddio. The schematic sizing study (doc/reports/output_pair_sizing.txt) found that 70 um of NMOS and 210 um of PMOS just hold VOL and vddio less VOH at 0.4 V with 3 mA at slow_1p08V_1p60V_125C, so the NMOS takes half as much again. The PMOS was widened past the 315 um that the study recommends, so that the rising delay into 30 pF at typ_1p20V_3p30V_25C comes under that of the kit's sg13g2_IOPadTriOut30mA on the same bench (see Beside the kit's pads).

Each output gate is driven by two sg13_hv inverters. The first is 20/10 um (PMOS/NMOS), the load that bp_nonoverlap is characterised into. The second is 60/30 um for the PMOS gate and 24/12 um for the NMOS gate. While det is high, an 8 um PMOS holds the P-gate driver's input high and an 8 um NMOS holds the N-gate driver's input low, so the drivers themselves keep both output transistors off while vddio rises, and a 2 um NMOS holds the NMOS gate low as well.

The vdd detector draws no current once vdd is up beyond the leakage of off devices. Two sg13_hv NMOS in series, with vdd on their gates, pull the sense node low. While vdd is missing, a fill chain charges an 18 by 18 um MIM (the store) and holds sense high through a PMOS whose gate is on vdd. Once vdd is up the fill chain is off and the store settles about a PMOS threshold above vdd. As vdd falls that PMOS passes the stored charge into sense, and a 10 um PMOS held off by its gate leaks into sense more than the sense pair leaks out once vdd is gone, so the detector has one stable state without vdd. A second 18 by 18 um MIM from det to vddio lets det follow vddio from 0 V. doc/reports/vdd_detect_sizing.txt gives the trip points and currents.

The primary protection consists of the drain junctions of two gate-tied sg13_hv devices drawn in the output transistors' guard rings, because the kit's dantenna and dpantenna models stop ngspice at the 125 C corners. The table gives the drain diffusion of each as drawn, which is what the extraction passes to the models.

.. list-table::
   :header-rows: 1

   * - Device
     - Junction
     - W/L (um)
     - Drain area (um2)
     - Drain perimeter (um)
   * - XN_ESD
     - n+ to the substrate (pad to vss)
     - 35/0.6
     - 6.7
     - 36.5
   * - XP_ESD
     - p+ to the vddio NWell (pad to vddio)
     - 176/0.6
     - 33.4
     - 182.1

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
     - output NMOS with the gate-grounded NMOS next to the stub, the vdd detector, output PMOS with the gate-tied PMOS and the detector's store MIM over it
   * - HV logic
     - 84 to 149
     - 5,200
     - bp_nonoverlap and the gate drivers with the detector's det MIM over them, then both bp_level_up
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

The rows of the specification that bp_pad_out_standard must meet were measured by `signoff sim signoff/bridgepads.toml out_standard`, whose spec/values.csv is committed as doc/reports/out_standard_values.csv and compared with the sign-off run's own by `make test`, on the extracted netlist, and are read from its spec/values.csv. The first table gives each row's worst point: the largest figure of a row with an upper limit or none, the smallest of a row with a lower limit.

The power-up rows hold c2p_en low and tie the pad to vddio/2 through 10 kOhm. For the pad current,
vddio ramps from 0 V in 10 us and in 1 ms, and for the gate overdrive in 100 ns, with vdd at 0 V.
For the pad movement, vdd ramps up and down in 10 us and in 1 ms with vddio up.

==================================================================================================================  ============  =========  ===============================
Row                                                                                                                 Limit         Worst      At
==================================================================================================================  ============  =========  ===============================
standard output pad dead time, rising output                                                                        at least 0.2  0.580 ns   fast_1p32V_3p60V_m40C cload=50p
standard output pad dead time, falling output                                                                       at least 0.2  0.504 ns   fast_1p32V_3p60V_m40C cload=50p
standard output pad pad current with c2p_en low                                                                     at most 1     0.0276 uA  ff_1p32V_1p60V_125C cload=50p
standard output pad pad current while vddio rises with vdd at 0 V                                                   at most 1     0.739 uA   sf_1p08V_3p60V_m40C cload=50p
standard output pad pad movement while vdd rises and falls with c2p_en low                                          at most 10    0.0 %      ff_1p32V_1p60V_125C cload=30p
standard output pad largest gate overdrive of either output transistor while vddio rises in 100 ns with vdd at 0 V  at most 0.3   0.195 V    fs_1p32V_3p60V_m40C cload=50p
standard output pad largest vddio current at rest with vdd up, over the four states of c2p and c2p_en               at most 0.1   0.0393 uA  ff_1p32V_1p60V_125C cload=30p
standard output pad VOL at 3 mA                                                                                     at most 0.4   0.205 V    slow_1p08V_1p60V_125C cload=30p
standard output pad vddio less VOH at 3 mA                                                                          at most 0.4   0.166 V    slow_1p08V_1p60V_125C cload=30p
standard output pad largest voltage across an LV device                                                             at most 1.45  1.371 V    fs_1p32V_1p60V_m40C cload=30p
standard output pad largest voltage across an HV device                                                             at most 3.96  3.826 V    fast_1p32V_3p60V_m40C cload=50p
standard output pad rise time 10 to 90 %                                                                            measured      10.364 ns  slow_1p08V_1p60V_125C cload=50p
standard output pad fall time 90 to 10 %                                                                            measured      12.436 ns  slow_1p08V_1p60V_125C cload=50p
standard output pad delay, rising output                                                                            measured      14.029 ns  slow_1p08V_1p60V_125C cload=50p
standard output pad delay, falling output                                                                           measured      12.794 ns  slow_1p08V_1p60V_125C cload=50p
standard output pad output NMOS turn-on delay                                                                       measured      6.896 ns   slow_1p08V_1p60V_125C cload=50p
standard output pad output PMOS turn-on delay                                                                       measured      5.751 ns   slow_1p08V_1p60V_125C cload=50p
standard output pad average vddio current at 5 MHz                                                                  measured      0.958 mA   sf_1p08V_3p60V_m40C cload=50p
==================================================================================================================  ============  =========  ===============================

===============================  =================================================  ==================================================  ====================================================  ======================================================================  ==============================================================================  ======================================================================================================================  =======  =======================
Corner                           standard output pad dead time, rising output (ns)  standard output pad dead time, falling output (ns)  standard output pad pad current with c2p_en low (uA)  standard output pad pad current while vddio rises with vdd at 0 V (uA)  standard output pad pad movement while vdd rises and falls with c2p_en low (%)  standard output pad largest gate overdrive of either output transistor while vddio rises in 100 ns with vdd at 0 V (V)  Netlist  Source
===============================  =================================================  ==================================================  ====================================================  ======================================================================  ==============================================================================  ======================================================================================================================  =======  =======================
Limit                            at least 0.2                                       at least 0.2                                        at most 1                                             at most 1                                                               at most 10                                                                      at most 0.3
typ_1p20V_3p30V_25C cload=30p    0.835                                              0.738                                               0.000538                                              0.351                                                                   0.0                                                                             0.166                                                                                                                   layout   out_standard_values.csv
typ_1p20V_3p30V_25C cload=50p    0.836                                              0.738                                               0.000539                                              0.361                                                                   0.0                                                                             0.167                                                                                                                   layout   out_standard_values.csv
typ_1p20V_1p60V_25C cload=30p    2.355                                              2.169                                               0.000664                                              0.183                                                                   0.0                                                                             0.141                                                                                                                   layout   out_standard_values.csv
typ_1p20V_1p60V_25C cload=50p    2.356                                              2.169                                               0.000665                                              0.186                                                                   0.0                                                                             0.142                                                                                                                   layout   out_standard_values.csv
slow_1p08V_1p60V_125C cload=30p  3.250                                              3.007                                               0.00651                                               0.0863                                                                  0.0                                                                             0.145                                                                                                                   layout   out_standard_values.csv
slow_1p08V_1p60V_125C cload=50p  3.251                                              3.006                                               0.00651                                               0.0875                                                                  0.0                                                                             0.146                                                                                                                   layout   out_standard_values.csv
slow_1p08V_3p00V_125C cload=30p  1.321                                              1.181                                               0.00793                                               0.173                                                                   0.0                                                                             0.167                                                                                                                   layout   out_standard_values.csv
slow_1p08V_3p00V_125C cload=50p  1.320                                              1.180                                               0.00793                                               0.178                                                                   0.0                                                                             0.168                                                                                                                   layout   out_standard_values.csv
fast_1p32V_3p60V_m40C cload=30p  0.580                                              0.504                                               0.000537                                              0.443                                                                   0.0                                                                             0.165                                                                                                                   layout   out_standard_values.csv
fast_1p32V_3p60V_m40C cload=50p  0.580                                              0.504                                               0.000539                                              0.459                                                                   0.0                                                                             0.165                                                                                                                   layout   out_standard_values.csv
ss_1p08V_3p60V_125C cload=30p    1.108                                              0.984                                               0.0086                                                0.21                                                                    0.0                                                                             0.175                                                                                                                   layout   out_standard_values.csv
ss_1p08V_3p60V_125C cload=50p    1.108                                              0.983                                               0.0086                                                0.217                                                                   0.0                                                                             0.175                                                                                                                   layout   out_standard_values.csv
ss_1p08V_1p60V_m40C cload=30p    2.411                                              2.254                                               0.000625                                              0.32                                                                    0.0                                                                             0.141                                                                                                                   layout   out_standard_values.csv
ss_1p08V_1p60V_m40C cload=50p    2.407                                              2.254                                               0.000627                                              0.324                                                                   0.0                                                                             0.142                                                                                                                   layout   out_standard_values.csv
ff_1p32V_1p60V_m40C cload=30p    1.713                                              1.569                                               0.000616                                              0.227                                                                   0.0                                                                             0.136                                                                                                                   layout   out_standard_values.csv
ff_1p32V_1p60V_m40C cload=50p    1.713                                              1.570                                               0.000618                                              0.231                                                                   0.0                                                                             0.137                                                                                                                   layout   out_standard_values.csv
ff_1p32V_1p60V_125C cload=30p    2.469                                              2.247                                               0.0276                                                0.0413                                                                  0.0                                                                             0.131                                                                                                                   layout   out_standard_values.csv
ff_1p32V_1p60V_125C cload=50p    2.469                                              2.247                                               0.0276                                                0.042                                                                   0.0                                                                             0.132                                                                                                                   layout   out_standard_values.csv
fs_1p32V_1p60V_m40C cload=30p    2.089                                              1.939                                               0.000609                                              0.16                                                                    0.0                                                                             0.160                                                                                                                   layout   out_standard_values.csv
fs_1p32V_1p60V_m40C cload=50p    2.087                                              1.939                                               0.000611                                              0.162                                                                   0.0                                                                             0.161                                                                                                                   layout   out_standard_values.csv
fs_1p32V_1p60V_125C cload=30p    2.884                                              2.655                                               0.00884                                               0.0558                                                                  0.0                                                                             0.152                                                                                                                   layout   out_standard_values.csv
fs_1p32V_1p60V_125C cload=50p    2.884                                              2.655                                               0.00884                                               0.0566                                                                  0.0                                                                             0.153                                                                                                                   layout   out_standard_values.csv
fs_1p32V_3p60V_m40C cload=30p    0.661                                              0.581                                               0.000514                                              0.338                                                                   0.0                                                                             0.195                                                                                                                   layout   out_standard_values.csv
fs_1p32V_3p60V_m40C cload=50p    0.662                                              0.581                                               0.000515                                              0.344                                                                   0.0                                                                             0.195                                                                                                                   layout   out_standard_values.csv
sf_1p08V_1p60V_125C cload=30p    2.776                                              2.540                                               0.0183                                                0.0466                                                                  0.0                                                                             0.132                                                                                                                   layout   out_standard_values.csv
sf_1p08V_1p60V_125C cload=50p    2.776                                              2.540                                               0.0183                                                0.0471                                                                  0.0                                                                             0.132                                                                                                                   layout   out_standard_values.csv
sf_1p08V_3p60V_m40C cload=30p    0.640                                              0.552                                               0.000528                                              0.719                                                                   0.0                                                                             0.148                                                                                                                   layout   out_standard_values.csv
sf_1p08V_3p60V_m40C cload=50p    0.640                                              0.552                                               0.000529                                              0.739                                                                   0.0                                                                             0.149                                                                                                                   layout   out_standard_values.csv
===============================  =================================================  ==================================================  ====================================================  ======================================================================  ==============================================================================  ======================================================================================================================  =======  =======================

===============================  ==========================================================================================================  ===================================  ==============================================  ===========================================================  ===========================================================  =============================================  =======  =======================
Corner                           standard output pad largest vddio current at rest with vdd up, over the four states of c2p and c2p_en (uA)  standard output pad VOL at 3 mA (V)  standard output pad vddio less VOH at 3 mA (V)  standard output pad largest voltage across an LV device (V)  standard output pad largest voltage across an HV device (V)  standard output pad rise time 10 to 90 % (ns)  Netlist  Source
===============================  ==========================================================================================================  ===================================  ==============================================  ===========================================================  ===========================================================  =============================================  =======  =======================
Limit                            at most 0.1                                                                                                 at most 0.4                          at most 0.4                                     at most 1.45                                                 at most 3.96                                                 measured
typ_1p20V_3p30V_25C cload=30p    5.79e-05                                                                                                    0.053                                0.054                                           1.251                                                        3.506                                                        1.870                                          layout   out_standard_values.csv
typ_1p20V_3p30V_25C cload=50p    5.79e-05                                                                                                    0.053                                0.054                                           1.251                                                        3.506                                                        3.078                                          layout   out_standard_values.csv
typ_1p20V_1p60V_25C cload=30p    1.87e-05                                                                                                    0.120                                0.120                                           1.251                                                        1.813                                                        4.847                                          layout   out_standard_values.csv
typ_1p20V_1p60V_25C cload=50p    1.87e-05                                                                                                    0.120                                0.119                                           1.251                                                        1.813                                                        8.011                                          layout   out_standard_values.csv
slow_1p08V_1p60V_125C cload=30p  0.00752                                                                                                     0.205                                0.166                                           1.138                                                        1.759                                                        6.266                                          layout   out_standard_values.csv
slow_1p08V_1p60V_125C cload=50p  0.00752                                                                                                     0.202                                0.164                                           1.138                                                        1.759                                                        10.364                                         layout   out_standard_values.csv
slow_1p08V_3p00V_125C cload=30p  0.00944                                                                                                     0.087                                0.086                                           1.138                                                        3.187                                                        2.875                                          layout   out_standard_values.csv
slow_1p08V_3p00V_125C cload=50p  0.00944                                                                                                     0.087                                0.086                                           1.138                                                        3.187                                                        4.745                                          layout   out_standard_values.csv
fast_1p32V_3p60V_m40C cload=30p  0.00035                                                                                                     0.037                                0.038                                           1.359                                                        3.826                                                        1.317                                          layout   out_standard_values.csv
fast_1p32V_3p60V_m40C cload=50p  0.00035                                                                                                     0.037                                0.038                                           1.359                                                        3.826                                                        2.155                                          layout   out_standard_values.csv
ss_1p08V_3p60V_125C cload=30p    0.0104                                                                                                      0.077                                0.077                                           1.138                                                        3.824                                                        2.493                                          layout   out_standard_values.csv
ss_1p08V_3p60V_125C cload=50p    0.0104                                                                                                      0.077                                0.077                                           1.138                                                        3.824                                                        4.112                                          layout   out_standard_values.csv
ss_1p08V_1p60V_m40C cload=30p    1.84e-06                                                                                                    0.101                                0.120                                           1.142                                                        1.811                                                        5.211                                          layout   out_standard_values.csv
ss_1p08V_1p60V_m40C cload=50p    1.84e-06                                                                                                    0.101                                0.120                                           1.142                                                        1.811                                                        8.619                                          layout   out_standard_values.csv
ff_1p32V_1p60V_m40C cload=30p    2.29e-06                                                                                                    0.079                                0.090                                           1.359                                                        1.873                                                        3.753                                          layout   out_standard_values.csv
ff_1p32V_1p60V_m40C cload=50p    2.29e-06                                                                                                    0.079                                0.090                                           1.359                                                        1.873                                                        6.199                                          layout   out_standard_values.csv
ff_1p32V_1p60V_125C cload=30p    0.0393                                                                                                      0.158                                0.128                                           1.351                                                        1.857                                                        4.763                                          layout   out_standard_values.csv
ff_1p32V_1p60V_125C cload=50p    0.0393                                                                                                      0.157                                0.128                                           1.351                                                        1.857                                                        7.871                                          layout   out_standard_values.csv
fs_1p32V_1p60V_m40C cload=30p    1.92e-06                                                                                                    0.084                                0.111                                           1.371                                                        1.853                                                        4.785                                          layout   out_standard_values.csv
fs_1p32V_1p60V_m40C cload=50p    1.92e-06                                                                                                    0.084                                0.111                                           1.371                                                        1.853                                                        7.913                                          layout   out_standard_values.csv
fs_1p32V_1p60V_125C cload=30p    0.0129                                                                                                      0.168                                0.155                                           1.364                                                        1.850                                                        5.838                                          layout   out_standard_values.csv
fs_1p32V_1p60V_125C cload=50p    0.0129                                                                                                      0.167                                0.154                                           1.364                                                        1.850                                                        9.653                                          layout   out_standard_values.csv
fs_1p32V_3p60V_m40C cload=30p    5.15e-06                                                                                                    0.038                                0.049                                           1.371                                                        3.820                                                        1.646                                          layout   out_standard_values.csv
fs_1p32V_3p60V_m40C cload=50p    5.15e-06                                                                                                    0.038                                0.049                                           1.371                                                        3.820                                                        2.715                                          layout   out_standard_values.csv
sf_1p08V_1p60V_125C cload=30p    0.0225                                                                                                      0.191                                0.136                                           1.127                                                        1.764                                                        5.095                                          layout   out_standard_values.csv
sf_1p08V_1p60V_125C cload=50p    0.0225                                                                                                      0.189                                0.135                                           1.127                                                        1.764                                                        8.416                                          layout   out_standard_values.csv
sf_1p08V_3p60V_m40C cload=30p    6.9e-05                                                                                                     0.042                                0.041                                           1.129                                                        3.823                                                        1.405                                          layout   out_standard_values.csv
sf_1p08V_3p60V_m40C cload=50p    6.9e-05                                                                                                     0.042                                0.041                                           1.129                                                        3.824                                                        2.306                                          layout   out_standard_values.csv
===============================  ==========================================================================================================  ===================================  ==============================================  ===========================================================  ===========================================================  =============================================  =======  =======================

===============================  =============================================  =============================================  ==============================================  ==================================================  ==================================================  =======================================================  =======  =======================
Corner                           standard output pad fall time 90 to 10 % (ns)  standard output pad delay, rising output (ns)  standard output pad delay, falling output (ns)  standard output pad output NMOS turn-on delay (ns)  standard output pad output PMOS turn-on delay (ns)  standard output pad average vddio current at 5 MHz (mA)  Netlist  Source
===============================  =============================================  =============================================  ==============================================  ==================================================  ==================================================  =======================================================  =======  =======================
Limit                            measured                                       measured                                       measured                                        measured                                            measured                                            measured
typ_1p20V_3p30V_25C cload=30p    2.106                                          3.417                                          3.003                                           1.180                                               0.966                                               0.544                                                    layout   out_standard_values.csv
typ_1p20V_3p30V_25C cload=50p    3.472                                          4.001                                          3.712                                           1.888                                               1.550                                               0.875                                                    layout   out_standard_values.csv
typ_1p20V_1p60V_25C cload=30p    4.953                                          8.647                                          7.160                                           2.930                                               2.790                                               0.260                                                    layout   out_standard_values.csv
typ_1p20V_1p60V_25C cload=50p    8.180                                          10.350                                         8.878                                           4.648                                               4.493                                               0.420                                                    layout   out_standard_values.csv
slow_1p08V_1p60V_125C cload=30p  7.522                                          11.854                                         10.217                                          4.318                                               3.578                                               0.260                                                    layout   out_standard_values.csv
slow_1p08V_1p60V_125C cload=50p  12.436                                         14.029                                         12.794                                          6.896                                               5.751                                               0.421                                                    layout   out_standard_values.csv
slow_1p08V_3p00V_125C cload=30p  3.300                                          5.466                                          4.782                                           1.824                                               1.477                                               0.494                                                    layout   out_standard_values.csv
slow_1p08V_3p00V_125C cload=50p  5.449                                          6.364                                          5.874                                           2.916                                               2.375                                               0.795                                                    layout   out_standard_values.csv
fast_1p32V_3p60V_m40C cload=30p  1.506                                          2.367                                          2.084                                           0.844                                               0.678                                               0.596                                                    layout   out_standard_values.csv
fast_1p32V_3p60V_m40C cload=50p  2.467                                          2.774                                          2.594                                           1.354                                               1.086                                               0.957                                                    layout   out_standard_values.csv
ss_1p08V_3p60V_125C cload=30p    2.899                                          4.918                                          4.304                                           1.589                                               1.248                                               0.596                                                    layout   out_standard_values.csv
ss_1p08V_3p60V_125C cload=50p    4.782                                          5.676                                          5.260                                           2.545                                               2.006                                               0.957                                                    layout   out_standard_values.csv
ss_1p08V_1p60V_m40C cload=30p    4.763                                          9.403                                          7.603                                           2.949                                               3.067                                               0.259                                                    layout   out_standard_values.csv
ss_1p08V_1p60V_m40C cload=50p    7.860                                          11.282                                         9.314                                           4.660                                               4.951                                               0.419                                                    layout   out_standard_values.csv
ff_1p32V_1p60V_m40C cload=30p    3.453                                          6.385                                          5.175                                           2.083                                               2.157                                               0.261                                                    layout   out_standard_values.csv
ff_1p32V_1p60V_m40C cload=50p    5.691                                          7.703                                          6.378                                           3.285                                               3.476                                               0.421                                                    layout   out_standard_values.csv
ff_1p32V_1p60V_125C cload=30p    5.731                                          8.620                                          7.418                                           3.205                                               2.662                                               0.262                                                    layout   out_standard_values.csv
ff_1p32V_1p60V_125C cload=50p    9.473                                          10.230                                         9.326                                           5.112                                               4.271                                               0.423                                                    layout   out_standard_values.csv
fs_1p32V_1p60V_m40C cload=30p    3.738                                          8.017                                          6.106                                           2.306                                               2.783                                               0.260                                                    layout   out_standard_values.csv
fs_1p32V_1p60V_m40C cload=50p    6.158                                          9.734                                          7.416                                           3.616                                               4.504                                               0.420                                                    layout   out_standard_values.csv
fs_1p32V_1p60V_125C cload=30p    6.137                                          10.378                                         8.465                                           3.484                                               3.295                                               0.261                                                    layout   out_standard_values.csv
fs_1p32V_1p60V_125C cload=50p    10.136                                         12.391                                         10.519                                          5.537                                               5.308                                               0.422                                                    layout   out_standard_values.csv
fs_1p32V_3p60V_m40C cload=30p    1.593                                          2.807                                          2.358                                           0.907                                               0.835                                               0.594                                                    layout   out_standard_values.csv
fs_1p32V_3p60V_m40C cload=50p    2.607                                          3.316                                          2.899                                           1.448                                               1.344                                               0.956                                                    layout   out_standard_values.csv
sf_1p08V_1p60V_125C cload=30p    7.010                                          9.804                                          8.927                                           3.967                                               2.882                                               0.261                                                    layout   out_standard_values.csv
sf_1p08V_1p60V_125C cload=50p    11.597                                         11.536                                         11.317                                          6.356                                               4.614                                               0.422                                                    layout   out_standard_values.csv
sf_1p08V_3p60V_m40C cload=30p    1.767                                          3.068                                          2.757                                           1.005                                               0.725                                               0.596                                                    layout   out_standard_values.csv
sf_1p08V_3p60V_m40C cload=50p    2.902                                          3.505                                          3.368                                           1.615                                               1.161                                               0.958                                                    layout   out_standard_values.csv
===============================  =============================================  =============================================  ==============================================  ==================================================  ==================================================  =======================================================  =======  =======================

Beside the kit's pads
---------------------

The kit figures are those of the kit's schematic netlists of sg13g2_IOPadTriOut16mA and sg13g2_IOPadTriOut30mA on our bench out_standard, with their ESD diodes as capacitors in the switching run, and ours are those of the extracted bp_pad_out_standard.

The kit's dantenna and dpantenna models stop ngspice in the switching run of these pads, so there we replace each by a linear capacitor of its zero-bias junction capacitance, read from the kit's diode models when the table is made. The hi-Z run and the operating points keep the kit's diode models. The deck's switching and hi-Z runs are used unchanged, and its power-up runs are left out, because they start the latches of our own shifters. The gate gap runs between the 50 % crossings of the two output gates (pg, ng in ours, pgate, ngate in the kit's), and a negative gap means that both output transistors conduct at once. The largest hi-Z current is taken over the whole held time, with the edges of c2p, and the current at rest at the end of each held level. The vdd current and the pad capacitance are read from the deck's raw files over its own windows. The ratio is ours over the figure of the kit pad that lies nearer, and none is given where that figure is zero or of the other sign.
The deck reads VOH and VOL 12 and 16 ns after its 3 mA load current is reached, and a pad that has not settled by then reads low, the more so at the larger load. The DC rows give the settled figures of a separate operating point of each cell with 3 mA into and out of the pad. A pad that cannot carry 3 mA reads beyond the other rail there (VOL above vddio, VOH below vss), where a protection diode takes the current, as the kit's 16 mA pad does at slow_1p08V_1p60V_125C.
The deck's gmin of 1e-11 S lies across every diode junction, so each junction adds 10 pA for every volt across it to the currents at rest.

The table was made by `python -m bridgepads.compare bp_pad_out_standard` at every Liberty corner. `make test` runs typ_1p20V_3p30V_25C and typ_1p20V_1p60V_25C again and compares them with it, which keeps CI within its budget.

===============  ====  ===================  ======================  ======================  ===============
Figure           Load  bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===============  ====  ===================  ======================  ======================  ===============
cell area (um2)        14400                14400                   14400                   1.00 (16 mA)
===============  ====  ===================  ======================  ======================  ===============

typ_1p20V_3p30V_25C
~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  3.417                4.653                   3.640                   0.939 (30 mA)
delay, pad rising (ns)                       50 pF  4.001                6.805                   4.794                   0.835 (30 mA)
delay, pad falling (ns)                      30 pF  3.003                4.233                   3.129                   0.960 (30 mA)
delay, pad falling (ns)                      50 pF  3.712                6.340                   4.215                   0.881 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  1.870                6.816                   3.821                   0.489 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  3.078                11.278                  6.151                   0.500 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  2.106                6.283                   3.567                   0.590 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  3.472                10.409                  5.686                   0.611 (30 mA)
gate gap, pad rising (ns)                    30 pF  0.835                0.169                   0.273                   3.06 (30 mA)
gate gap, pad rising (ns)                    50 pF  0.836                0.169                   0.273                   3.06 (30 mA)
gate gap, pad falling (ns)                   30 pF  0.738                -0.472                  -1.041                  no ratio
gate gap, pad falling (ns)                   50 pF  0.738                -0.461                  -1.003                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.544                0.514                   0.547                   0.995 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.875                0.844                   0.871                   1.00 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.053                0.165                   0.087                   0.609 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.053                0.165                   0.087                   0.609 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.054                0.206                   0.108                   0.500 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.054                0.202                   0.108                   0.500 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.000538             0.231                   0.241                   0.00233 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.000539             0.231                   0.241                   0.00233 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.92                 0.63                    0.63                    1.46 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.92                 0.63                    0.63                    1.46 (16 mA)
hi-Z pad current at rest (uA)                30 pF  4.31e-05             0.000924                0.000925                0.0466 (16 mA)
hi-Z pad current at rest (uA)                50 pF  4.31e-05             0.000924                0.000925                0.0466 (16 mA)
pad capacitance, driver off (pF)             30 pF  0.298                0.160                   0.218                   1.37 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.299                0.160                   0.218                   1.37 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.053                0.165                   0.087                   0.609 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.054                0.207                   0.108                   0.500 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

typ_1p20V_1p60V_25C
~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  8.647                12.490                  9.129                   0.947 (30 mA)
delay, pad rising (ns)                       50 pF  10.350               18.755                  12.476                  0.830 (30 mA)
delay, pad falling (ns)                      30 pF  7.160                8.673                   6.293                   1.14 (30 mA)
delay, pad falling (ns)                      50 pF  8.878                12.815                  8.888                   0.999 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  4.847                17.747                  9.746                   0.497 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  8.011                29.397                  15.906                  0.504 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  4.953                14.507                  8.060                   0.615 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  8.180                24.025                  13.046                  0.627 (30 mA)
gate gap, pad rising (ns)                    30 pF  2.355                0.196                   0.302                   7.80 (30 mA)
gate gap, pad rising (ns)                    50 pF  2.356                0.196                   0.302                   7.80 (30 mA)
gate gap, pad falling (ns)                   30 pF  2.169                -1.388                  -2.812                  no ratio
gate gap, pad falling (ns)                   50 pF  2.169                -1.341                  -2.758                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.260                0.252                   0.256                   1.02 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.420                0.417                   0.417                   1.01 (16 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.120                0.517                   0.209                   0.574 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.120                0.424                   0.206                   0.583 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.120                0.563                   0.267                   0.449 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.119                0.423                   0.247                   0.482 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.000664             0.246                   0.254                   0.00270 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.000665             0.246                   0.255                   0.00270 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.85                 0.61                    0.61                    1.39 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.85                 0.61                    0.61                    1.39 (16 mA)
hi-Z pad current at rest (uA)                30 pF  1.25e-05             0.000244                0.000244                0.0512 (16 mA)
hi-Z pad current at rest (uA)                50 pF  1.25e-05             0.000244                0.000244                0.0512 (16 mA)
pad capacitance, driver off (pF)             30 pF  0.316                0.177                   0.240                   1.32 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.314                0.176                   0.239                   1.31 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.120                0.782                   0.210                   0.571 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.120                2.307                   0.275                   0.436 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

slow_1p08V_1p60V_125C
~~~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  11.854               16.554                  12.484                  0.950 (30 mA)
delay, pad rising (ns)                       50 pF  14.029               24.563                  16.767                  0.837 (30 mA)
delay, pad falling (ns)                      30 pF  10.217               12.167                  9.326                   1.10 (30 mA)
delay, pad falling (ns)                      50 pF  12.794               17.785                  13.151                  0.973 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  6.266                23.016                  12.740                  0.492 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  10.364               38.107                  20.682                  0.501 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  7.522                22.400                  12.326                  0.610 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  12.436               37.388                  20.056                  0.620 (30 mA)
gate gap, pad rising (ns)                    30 pF  3.250                0.345                   0.559                   5.81 (30 mA)
gate gap, pad rising (ns)                    50 pF  3.251                0.344                   0.559                   5.82 (30 mA)
gate gap, pad falling (ns)                   30 pF  3.007                -1.564                  -3.373                  no ratio
gate gap, pad falling (ns)                   50 pF  3.006                -1.530                  -3.261                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.260                0.260                   0.257                   1.00 (16 mA)
average vddio current at 5 MHz (mA)          50 pF  0.421                0.423                   0.421                   1.00 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.205                0.854                   0.394                   0.520 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.202                0.663                   0.350                   0.577 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.166                0.703                   0.376                   0.441 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.164                0.495                   0.321                   0.511 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.00651              0.192                   0.198                   0.0339 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.00651              0.192                   0.199                   0.0339 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.76                 0.55                    0.55                    1.38 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.76                 0.55                    0.55                    1.38 (16 mA)
hi-Z pad current at rest (uA)                30 pF  0.00622              0.00193                 0.00222                 2.80 (30 mA)
hi-Z pad current at rest (uA)                50 pF  0.00622              0.00193                 0.00222                 2.80 (30 mA)
pad capacitance, driver off (pF)             30 pF  0.326                0.186                   0.253                   1.29 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.326                0.186                   0.252                   1.29 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.205                2.239                   0.430                   0.477 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.166                2.379                   0.440                   0.377 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

slow_1p08V_3p00V_125C
~~~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  5.466                7.352                   5.725                   0.955 (30 mA)
delay, pad rising (ns)                       50 pF  6.364                10.666                  7.500                   0.849 (30 mA)
delay, pad falling (ns)                      30 pF  4.782                7.010                   5.295                   0.903 (30 mA)
delay, pad falling (ns)                      50 pF  5.874                10.198                  6.981                   0.841 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  2.875                10.527                  5.869                   0.490 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  4.745                17.431                  9.479                   0.501 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  3.300                9.896                   5.588                   0.591 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  5.449                16.398                  8.942                   0.609 (30 mA)
gate gap, pad rising (ns)                    30 pF  1.321                0.238                   0.382                   3.46 (30 mA)
gate gap, pad rising (ns)                    50 pF  1.320                0.238                   0.382                   3.46 (30 mA)
gate gap, pad falling (ns)                   30 pF  1.181                -0.698                  -1.500                  no ratio
gate gap, pad falling (ns)                   50 pF  1.180                -0.681                  -1.446                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.494                0.467                   0.494                   1.00 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.795                0.771                   0.789                   1.01 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.087                0.279                   0.142                   0.613 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.087                0.272                   0.142                   0.613 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.086                0.328                   0.172                   0.500 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.086                0.301                   0.170                   0.506 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.00793              0.184                   0.192                   0.0431 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.00793              0.184                   0.192                   0.0431 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.81                 0.57                    0.57                    1.42 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.81                 0.57                    0.57                    1.42 (16 mA)
hi-Z pad current at rest (uA)                30 pF  0.00769              0.00438                 0.00447                 1.72 (30 mA)
hi-Z pad current at rest (uA)                50 pF  0.00769              0.00438                 0.00447                 1.72 (30 mA)
pad capacitance, driver off (pF)             30 pF  0.310                0.169                   0.231                   1.34 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.310                0.169                   0.231                   1.34 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.087                0.280                   0.142                   0.613 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.086                0.336                   0.172                   0.500 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

fast_1p32V_3p60V_m40C
~~~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  2.367                3.258                   2.602                   0.910 (30 mA)
delay, pad rising (ns)                       50 pF  2.774                4.755                   3.405                   0.815 (30 mA)
delay, pad falling (ns)                      30 pF  2.084                2.921                   2.136                   0.976 (30 mA)
delay, pad falling (ns)                      50 pF  2.594                4.436                   2.911                   0.891 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  1.317                4.763                   2.700                   0.488 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  2.155                7.875                   4.315                   0.499 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  1.506                4.447                   2.543                   0.592 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  2.467                7.363                   4.028                   0.612 (30 mA)
gate gap, pad rising (ns)                    30 pF  0.580                0.131                   0.221                   2.62 (30 mA)
gate gap, pad rising (ns)                    50 pF  0.580                0.131                   0.221                   2.62 (30 mA)
gate gap, pad falling (ns)                   30 pF  0.504                -0.343                  -0.751                  no ratio
gate gap, pad falling (ns)                   50 pF  0.504                -0.334                  -0.723                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.596                0.562                   0.603                   0.988 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.957                0.921                   0.954                   1.00 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.037                0.112                   0.059                   0.627 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.037                0.112                   0.059                   0.627 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.038                0.142                   0.075                   0.507 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.038                0.141                   0.075                   0.507 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.000537             0.17                    0.18                    0.00316 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.000539             0.17                    0.18                    0.00317 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  1.06                 0.71                    0.71                    1.49 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  1.06                 0.71                    0.71                    1.49 (16 mA)
hi-Z pad current at rest (uA)                30 pF  0.000311             0.000209                0.000373                0.834 (30 mA)
hi-Z pad current at rest (uA)                50 pF  0.000311             0.000209                0.000373                0.834 (30 mA)
pad capacitance, driver off (pF)             30 pF  0.289                0.152                   0.208                   1.39 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.290                0.152                   0.208                   1.39 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.037                0.112                   0.059                   0.627 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.038                0.142                   0.075                   0.507 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

Delays
------

Delays and transitions are read from the Liberty files in build/lib at an input transition of 0.25 ns and a load of 30 pF. The Liberty files hold the full tables, and were written by `python -m bridgepads.characterise bp_schmitt bp_level_up bp_level_down bp_nonoverlap bp_pad_out_standard`.

An enable arc starts from a pad parked at the other rail. A disabled pad floats, so the disable arc is timed to the gate of the output transistor that drove the pad, when the gate comes within 10 % of the rail that turns the transistor off, and its transitions are those of that gate. Its Rise columns are the release of a low pad and its Fall columns that of a high pad (0 to Z and 1 to Z).

=====================  ======================  =========  =========  ====================  ====================  ====================================
Corner                 Arc                     Rise (ns)  Fall (ns)  Rise transition (ns)  Fall transition (ns)  Source
=====================  ======================  =========  =========  ====================  ====================  ====================================
typ_1p20V_3p30V_25C    c2p to pad              3.430      3.032      1.861                 2.096                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    c2p_en to pad, enable   2.640      2.206      1.862                 2.100                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_3p30V_25C    c2p_en to pad, disable  1.770      1.297      0.164                 0.267                 bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    c2p to pad              8.634      7.168      4.857                 4.970                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    c2p_en to pad, enable   6.527      4.814      4.863                 4.972                 bridgepads_typ_1p20V_1p60V_25C.lib
typ_1p20V_1p60V_25C    c2p_en to pad, disable  3.738      2.388      0.281                 0.547                 bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  c2p to pad              11.831     10.209     6.288                 7.543                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  c2p_en to pad, enable   8.858      7.007      6.283                 7.562                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_1p60V_125C  c2p_en to pad, disable  5.338      3.316      0.416                 0.713                 bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  c2p to pad              5.477      4.806      2.871                 3.297                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  c2p_en to pad, enable   4.251      3.550      2.871                 3.299                 bridgepads_slow_1p08V_3p00V_125C.lib
slow_1p08V_3p00V_125C  c2p_en to pad, disable  2.860      2.079      0.228                 0.400                 bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  c2p to pad              2.375      2.108      1.302                 1.486                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  c2p_en to pad, enable   1.816      1.520      1.302                 1.486                 bridgepads_fast_1p32V_3p60V_m40C.lib
fast_1p32V_3p60V_m40C  c2p_en to pad, disable  1.237      0.895      0.134                 0.194                 bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ======================  =========  =========  ====================  ====================  ====================================

=====================  ====================  =======================  ====================  ============  ====================================
Corner                 c2p capacitance (fF)  c2p_en capacitance (fF)  pad capacitance (pF)  Leakage (nW)  Source
=====================  ====================  =======================  ====================  ============  ====================================
typ_1p20V_3p30V_25C    13.16                 9.77                     0.30                  0.784         bridgepads_typ_1p20V_3p30V_25C.lib
typ_1p20V_1p60V_25C    13.16                 9.77                     0.31                  0.623         bridgepads_typ_1p20V_1p60V_25C.lib
slow_1p08V_1p60V_125C  12.87                 9.57                     0.33                  15            bridgepads_slow_1p08V_1p60V_125C.lib
slow_1p08V_3p00V_125C  12.86                 9.57                     0.31                  31.3          bridgepads_slow_1p08V_3p00V_125C.lib
fast_1p32V_3p60V_m40C  13.47                 9.98                     0.29                  2.38          bridgepads_fast_1p32V_3p60V_m40C.lib
=====================  ====================  =======================  ====================  ============  ====================================
