.. python -m bridgepads.datasheet bp_pad_out_standard --values doc/reports/out_standard_values.csv --compare doc/reports/compare_bp_pad_out_standard.csv

bp_pad_out_standard
===================

bp_pad_out_standard is the standard three-state output pad: c2p and c2p_en are gated on vdd, shifted up to vddio, passed through bp_nonoverlap and drive the output pair, and a vdd detector keeps the pad in high impedance while vdd is absent.

The output NMOS is 105 um wide (12 fingers of 8.75 um) and the output PMOS 396 um (36 fingers of 11 um), both sg13_hv at L = 0.6 um with their gates driven to vddio. The schematic sizing study (doc/reports/output_pair_sizing.txt) found that 70 um of NMOS and 210 um of PMOS just hold VOL and vddio less VOH at 0.4 V with 3 mA at slow_1p08V_1p60V_125C, so the NMOS takes half as much again. The PMOS was widened past the 315 um that the study recommends, so that the rising delay into 30 pF at typ_1p20V_3p30V_25C comes under that of the kit's sg13g2_IOPadTriOut30mA on the same bench (see Beside the kit's pads).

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

===========================================  =====  ===================  ======================  ======================  ================
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ================
delay, pad rising (ns)                       30 pF  3.303                4.653                   3.640                   0.907 (30 mA)
delay, pad rising (ns)                       50 pF  3.887                6.805                   4.794                   0.811 (30 mA)
delay, pad falling (ns)                      30 pF  2.999                4.233                   3.129                   0.958 (30 mA)
delay, pad falling (ns)                      50 pF  3.707                6.340                   4.215                   0.879 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  1.867                6.816                   3.821                   0.489 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  3.078                11.278                  6.151                   0.500 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  2.107                6.283                   3.567                   0.591 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  3.470                10.409                  5.686                   0.610 (30 mA)
gate gap, pad rising (ns)                    30 pF  0.825                0.169                   0.273                   3.02 (30 mA)
gate gap, pad rising (ns)                    50 pF  0.824                0.169                   0.273                   3.02 (30 mA)
gate gap, pad falling (ns)                   30 pF  0.725                -0.472                  -1.041                  no ratio
gate gap, pad falling (ns)                   50 pF  0.726                -0.461                  -1.003                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.545                0.514                   0.547                   0.996 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.876                0.844                   0.871                   1.01 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.053                0.165                   0.087                   0.609 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.053                0.165                   0.087                   0.609 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.054                0.206                   0.108                   0.500 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.054                0.202                   0.108                   0.500 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.000214             0.229                   0.24                    0.000934 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.000215             0.23                    0.24                    0.000935 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.93                 0.63                    0.63                    1.48 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.93                 0.63                    0.63                    1.48 (16 mA)
hi-Z pad current at rest (uA)                30 pF  0.000129             0.00113                 0.00113                 0.114 (16 mA)
hi-Z pad current at rest (uA)                50 pF  0.000129             0.00113                 0.00113                 0.114 (16 mA)
pad capacitance, driver off (pF)             30 pF  0.270                0.160                   0.218                   1.24 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.270                0.160                   0.218                   1.24 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.053                0.165                   0.087                   0.609 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.054                0.207                   0.108                   0.500 (30 mA)
===========================================  =====  ===================  ======================  ======================  ================

typ_1p20V_1p60V_25C
~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ================
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ================
delay, pad rising (ns)                       30 pF  8.299                12.490                  9.129                   0.909 (30 mA)
delay, pad rising (ns)                       50 pF  10.005               18.755                  12.476                  0.802 (30 mA)
delay, pad falling (ns)                      30 pF  7.081                8.673                   6.293                   1.13 (30 mA)
delay, pad falling (ns)                      50 pF  8.800                12.815                  8.888                   0.990 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  4.842                17.747                  9.746                   0.497 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  8.008                29.397                  15.906                  0.503 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  4.947                14.507                  8.060                   0.614 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  8.176                24.025                  13.046                  0.627 (30 mA)
gate gap, pad rising (ns)                    30 pF  2.325                0.196                   0.302                   7.70 (30 mA)
gate gap, pad rising (ns)                    50 pF  2.327                0.196                   0.302                   7.71 (30 mA)
gate gap, pad falling (ns)                   30 pF  2.141                -1.388                  -2.812                  no ratio
gate gap, pad falling (ns)                   50 pF  2.140                -1.341                  -2.758                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.260                0.252                   0.256                   1.02 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.420                0.417                   0.417                   1.01 (16 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.120                0.517                   0.209                   0.574 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.120                0.424                   0.206                   0.583 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.120                0.563                   0.267                   0.449 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.119                0.423                   0.247                   0.482 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.000212             0.245                   0.253                   0.000865 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.000213             0.245                   0.253                   0.000869 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.85                 0.61                    0.61                    1.39 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.85                 0.61                    0.61                    1.39 (16 mA)
hi-Z pad current at rest (uA)                30 pF  5.66e-05             0.000341                0.000341                0.166 (16 mA)
hi-Z pad current at rest (uA)                50 pF  5.66e-05             0.000341                0.000341                0.166 (16 mA)
pad capacitance, driver off (pF)             30 pF  0.286                0.177                   0.240                   1.19 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.285                0.176                   0.239                   1.19 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.120                0.782                   0.210                   0.571 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.120                2.307                   0.275                   0.436 (30 mA)
===========================================  =====  ===================  ======================  ======================  ================

slow_1p08V_1p60V_125C
~~~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  11.311               16.554                  12.484                  0.906 (30 mA)
delay, pad rising (ns)                       50 pF  13.483               24.563                  16.767                  0.804 (30 mA)
delay, pad falling (ns)                      30 pF  10.114               12.167                  9.326                   1.08 (30 mA)
delay, pad falling (ns)                      50 pF  12.692               17.785                  13.151                  0.965 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  6.259                23.016                  12.740                  0.491 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  10.357               38.107                  20.682                  0.501 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  7.516                22.400                  12.326                  0.610 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  12.430               37.388                  20.056                  0.620 (30 mA)
gate gap, pad rising (ns)                    30 pF  3.216                0.345                   0.559                   5.75 (30 mA)
gate gap, pad rising (ns)                    50 pF  3.214                0.344                   0.559                   5.75 (30 mA)
gate gap, pad falling (ns)                   30 pF  2.959                -1.564                  -3.373                  no ratio
gate gap, pad falling (ns)                   50 pF  2.958                -1.530                  -3.261                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.260                0.260                   0.257                   1.00 (16 mA)
average vddio current at 5 MHz (mA)          50 pF  0.421                0.423                   0.421                   1.00 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.205                0.854                   0.394                   0.520 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.202                0.663                   0.350                   0.577 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.166                0.703                   0.376                   0.441 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.164                0.495                   0.321                   0.511 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.00447              0.192                   0.198                   0.0233 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.00447              0.192                   0.199                   0.0233 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.76                 0.55                    0.55                    1.38 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.76                 0.55                    0.55                    1.38 (16 mA)
hi-Z pad current at rest (uA)                30 pF  0.00436              0.00203                 0.00231                 1.89 (30 mA)
hi-Z pad current at rest (uA)                50 pF  0.00436              0.00203                 0.00231                 1.89 (30 mA)
pad capacitance, driver off (pF)             30 pF  0.295                0.186                   0.253                   1.17 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.295                0.186                   0.252                   1.17 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.205                2.239                   0.430                   0.477 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.166                2.379                   0.440                   0.377 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

slow_1p08V_3p00V_125C
~~~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  5.323                7.352                   5.725                   0.930 (30 mA)
delay, pad rising (ns)                       50 pF  6.222                10.666                  7.500                   0.830 (30 mA)
delay, pad falling (ns)                      30 pF  4.817                7.010                   5.295                   0.910 (30 mA)
delay, pad falling (ns)                      50 pF  5.909                10.198                  6.981                   0.846 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  2.871                10.527                  5.869                   0.489 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  4.742                17.431                  9.479                   0.500 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  3.298                9.896                   5.588                   0.590 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  5.445                16.398                  8.942                   0.609 (30 mA)
gate gap, pad rising (ns)                    30 pF  1.305                0.238                   0.382                   3.42 (30 mA)
gate gap, pad rising (ns)                    50 pF  1.305                0.238                   0.382                   3.42 (30 mA)
gate gap, pad falling (ns)                   30 pF  1.161                -0.698                  -1.500                  no ratio
gate gap, pad falling (ns)                   50 pF  1.161                -0.681                  -1.446                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.494                0.467                   0.494                   1.00 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.795                0.771                   0.789                   1.01 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.087                0.279                   0.142                   0.613 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.087                0.272                   0.142                   0.613 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.086                0.328                   0.172                   0.500 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.086                0.301                   0.170                   0.506 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.00551              0.184                   0.192                   0.0299 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.00551              0.184                   0.192                   0.0299 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  0.82                 0.57                    0.57                    1.44 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  0.82                 0.57                    0.57                    1.44 (16 mA)
hi-Z pad current at rest (uA)                30 pF  0.00541              0.00456                 0.00466                 1.16 (30 mA)
hi-Z pad current at rest (uA)                50 pF  0.00541              0.00456                 0.00466                 1.16 (30 mA)
pad capacitance, driver off (pF)             30 pF  0.279                0.169                   0.231                   1.21 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.280                0.169                   0.231                   1.21 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.087                0.280                   0.142                   0.613 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.086                0.336                   0.172                   0.500 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

fast_1p32V_3p60V_m40C
~~~~~~~~~~~~~~~~~~~~~

===========================================  =====  ===================  ======================  ======================  ===============
Figure                                       Load   bp_pad_out_standard  sg13g2_IOPadTriOut16mA  sg13g2_IOPadTriOut30mA  Ratio to nearer
===========================================  =====  ===================  ======================  ======================  ===============
delay, pad rising (ns)                       30 pF  2.277                3.258                   2.602                   0.875 (30 mA)
delay, pad rising (ns)                       50 pF  2.684                4.755                   3.405                   0.788 (30 mA)
delay, pad falling (ns)                      30 pF  2.074                2.921                   2.136                   0.971 (30 mA)
delay, pad falling (ns)                      50 pF  2.584                4.436                   2.911                   0.888 (30 mA)
rise time, 10 to 90 % (ns)                   30 pF  1.316                4.763                   2.700                   0.487 (30 mA)
rise time, 10 to 90 % (ns)                   50 pF  2.157                7.875                   4.315                   0.500 (30 mA)
fall time, 90 to 10 % (ns)                   30 pF  1.505                4.447                   2.543                   0.592 (30 mA)
fall time, 90 to 10 % (ns)                   50 pF  2.466                7.363                   4.028                   0.612 (30 mA)
gate gap, pad rising (ns)                    30 pF  0.572                0.131                   0.221                   2.59 (30 mA)
gate gap, pad rising (ns)                    50 pF  0.572                0.131                   0.221                   2.59 (30 mA)
gate gap, pad falling (ns)                   30 pF  0.495                -0.343                  -0.751                  no ratio
gate gap, pad falling (ns)                   50 pF  0.495                -0.334                  -0.723                  no ratio
average vddio current at 5 MHz (mA)          30 pF  0.596                0.562                   0.603                   0.988 (30 mA)
average vddio current at 5 MHz (mA)          50 pF  0.958                0.921                   0.954                   1.00 (30 mA)
VOL, 3 mA into the pad (V)                   30 pF  0.037                0.112                   0.059                   0.627 (30 mA)
VOL, 3 mA into the pad (V)                   50 pF  0.037                0.112                   0.059                   0.627 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      30 pF  0.038                0.142                   0.075                   0.507 (30 mA)
vddio less VOH, 3 mA out of the pad (V)      50 pF  0.038                0.141                   0.075                   0.507 (30 mA)
hi-Z pad current, largest (uA)               30 pF  0.000421             0.17                    0.181                   0.00248 (16 mA)
hi-Z pad current, largest (uA)               50 pF  0.000422             0.17                    0.181                   0.00248 (16 mA)
average vdd current at 5 MHz (uA)            30 pF  1.07                 0.71                    0.71                    1.51 (16 mA)
average vdd current at 5 MHz (uA)            50 pF  1.07                 0.71                    0.71                    1.51 (16 mA)
hi-Z pad current at rest (uA)                30 pF  0.000323             0.000422                0.000568                0.765 (16 mA)
hi-Z pad current at rest (uA)                50 pF  0.000323             0.000422                0.000568                0.765 (16 mA)
pad capacitance, driver off (pF)             30 pF  0.262                0.152                   0.208                   1.26 (30 mA)
pad capacitance, driver off (pF)             50 pF  0.262                0.152                   0.208                   1.26 (30 mA)
VOL, 3 mA into the pad, DC (V)                      0.037                0.112                   0.059                   0.627 (30 mA)
vddio less VOH, 3 mA out of the pad, DC (V)         0.038                0.142                   0.075                   0.507 (30 mA)
===========================================  =====  ===================  ======================  ======================  ===============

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
