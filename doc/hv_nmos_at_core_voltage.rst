HV NMOS at core voltage
=======================

The improved pad (bp_pad_out_improved) drives its output NMOS from the core supply, without a level
shifter, as the improved buffer of "An Improved I/O Pin for Serial Communication Interfaces"
(Section 3.3) does. The paper has a low-threshold NMOS for this. SG13G2 has none, so our
sg13_hv_nmos with its gate at 1.08 V carries about 14 uA/um in saturation (ss, 125 C), against
58 uA/um with its gate at a 1.6 V bus. The standard pad drives its NMOS from vddio, and in the cold
at ss it gains more from that than the core-driven device does. That corner
(ss_1p08V_1p60V_m40C), not the high-bus ones, decides the width.

We use the core-driven NMOS with a parallel vddio-driven NMOS, interlocked with P_G both ways.

======================  ======================================================================
Item                    Size
======================  ======================================================================
core-driven NMOS        sg13_hv_nmos, 400 um in 40 fingers of 10 um, L = 0.6 um, gate on N_G
N_G driver chain        four sg13_lv inverters on vdd, L = 0.13 um, PMOS/NMOS 2/1, 7.1/3.6,
                        25.3/12.7 and 90/45 um, fed by an sg13g2_nor3_1
N_EN delay              three pairs of sg13g2_inv_1 after bp_level_down
vddio-driven NMOS       sg13_hv_nmos, 100 um in 10 fingers, L = 0.6 um, gate on n_g2
parallel gate           N request through sg13g2_nor2_1 and a second bp_level_up, an sg13_hv
                        NAND with P_G (PMOS 4 um, NMOS 2 um, L = 0.45 um) to il, and an
                        sg13_hv inverter (20/10 um) from il to n_g2
N_D                     sg13g2_and3_1 of the P request and il_core (il through a second
                        bp_level_down), then sg13g2_buf_4, with no delay gates
P-gate stage            60 um sg13_hv PMOS pull-up on P_D, 40 um sg13_hv NMOS pull-down on N_D
======================  ======================================================================

The NAND holds n_g2 low until P_G is high, so the parallel NMOS cannot turn on while the output
PMOS conducts. On the rising edge N_D rises only once il_core is high, that is once n_g2 has
fallen, so P_G cannot fall while the parallel NMOS is on. The P-gate stage and the 396 um output
PMOS are the study's assumptions (the PMOS is the standard pad's), and the pad's own sizing may
move them.

Every figure below comes from one run of ``python scripts/hv_nmos_study.py --write``, which writes
``doc/reports/hv_nmos_study.txt`` with all the tables. The decks are ``benches/hv_nmos_drive.sp``,
``benches/hv_nmos_path.sp``, ``benches/hv_nmos_standard.sp`` and ``benches/hv_nmos_chain.sp``.
All runs are schematic, before extraction. The figures are for the leaves as they were copied into
``build/hv_nmos_study/leaves`` at the start of the study. In particular the level-down is
``bp_level_down`` with sha256 b32e2d49ccfe56460cdf527ef1fbcfd559abc2fa77058f76f492b73709893b68, and
the report lists the hashes of bp_schmitt, bp_level_up, bp_nonoverlap and bp_pad_out_standard too.
If any of these cells changes, the study must be run again with ``--freeze``.

How the path is timed
---------------------

Both pads are driven through the same front end: SCK with 1 ns edges into bp_schmitt, an
sg13g2_inv_1 and an sg13g2_dfrbp_1 that shifts on the falling edge. The first falling SCK edge
loads a 1 (rising pad), the second a 0 (falling pad), so one run gives both edges. tVD runs from
SCK falling through 30 % of vddio to the pad at 70 % (rising) or 30 % (falling). A margin is the
standard pad's tVD less the improved pad's. The standard pad is its own schematic
(``cells/bp_pad_out_standard/bp_pad_out_standard.spice``) with its leaves.

Dead times are taken over each NMOS gate, n_g at half of vdd and n_g2 at half of vddio, against
P_G at half of vddio, and the smaller is reported. tnov_pd runs from P_D passing 80 % of vddio to
N_D passing half of vdd on a rising output. The crowbar charge is the integral of the smaller of
the output PMOS current and the current of both output NMOS devices.

Why this variant
----------------

Both variants were sized and then run at all 14 corners and at 30 and 50 pF. The core-driven NMOS
alone needs 900 um to keep margin_hl at 0 or more at ss_1p08V_1p60V_m40C (the report's width
sweep gives -0.61 ns at 700 um and 30 pF, -0.19 ns at 800 um, 0.12 ns at 900 um). Its N_D then
needs five sg13g2_dlygate4sd3_1 gates, because their delay follows vdd while P_D's rise follows
vddio, and fs_1p32V_1p60V_m40C has a fast core and a slow bus.

The table gives the worst value of each row, from the report's Rows table. The reserve rows hold
tVD 2 ns under the 20 ns row at ss_1p08V_3p60V_125C and slow_1p08V_3p00V_125C with 50 pF.

=========================  ===========  ==================  ====================================
Row                        Limit (ns)   900 um alone (ns)   400 um with 100 um in parallel (ns)
=========================  ===========  ==================  ====================================
spi_tvd_improved_hl        at most 20   14.286              11.905
spi_tvd_improved_lh        at most 20   14.110              14.416
tvd_hl with the reserve    at most 18   14.286              7.747
tvd_lh with the reserve    at most 18   10.005              8.873
spi_margin_hl              at least 0   0.227               0.741
spi_margin_lh              at least 0   1.240               1.072
improved_tnov_f            at least 0.2 0.202               0.215
improved_tnov_r            at least 0.2 1.411               0.210
improved_tnov_pd           at least 0   0.164               0.208
=========================  ===========  ==================  ====================================

Both variants meet every row before extraction. The N_EN and N_D counts are sized to just meet the
dead-time rows, so the study ranks the variants by their slack on the tVD and margin rows, and
there the parallel variant has 0.741 ns against 0.227 ns. It also has half the pad capacitance and
less area, and it does not slow down at a high bus (7.747 ns against 14.286 ns at the reserve
corners).

=====================================  ===========  ===========
Item                                   900 um alone 400 + 100 um
=====================================  ===========  ===========
NMOS block in the driver zone (um)     50.2 x 27.8  30.6 x 27.8
area (um2)                             1395         851
drain added to the pad, 3.6 V (pF)     0.290        0.145
=====================================  ===========  ===========

The block sizes come from the layout constants of ``bridgepads/layout.py``. The same model gives
the standard pad's N block within 3 % of its GDS, but no improved pad was drawn. The pad
capacitance is against the standard pad's 105 um. The parallel variant's second bp_level_up,
second bp_level_down, NAND and gate inverter go into the HV logic zone and are not in the area.

What limits it
--------------

The dead-time rows hold by a few picoseconds. tnov_r over n_g2 is 0.210 ns at
ff_1p32V_1p60V_m40C, set by the second level-down and the N_D gates against the n_g2 inverter, and
tnov_f over n_g is 0.215 ns at ff_1p32V_1p60V_125C, set by the three N_EN pairs. A fourth pair
gives 0.263 ns in the sizing table and costs about 0.1 ns of falling path (three pairs take 0.314
to 0.372 ns in the report's stage table), which the margin can carry. Extraction will move both, so they must be run again on the extracted pad before its
layout is frozen.

Of the timing rows the binding one is margin_hl at ss_1p08V_1p60V_m40C and 30 pF (0.741 ns).
Away from the 1.6 V bus the improved pad is slower than the standard one at most corners: on the
rising edge by up to 1.39 ns and on the falling edge by up to 0.39 ns, both at ss_1p08V_3p60V_125C
and 30 pF, because N_D waits for the second shifter and level-down. No margin row binds there, but
the datasheet must name those corners, which the report's per-corner tables list.

Parallel interlock and crowbar
------------------------------

With the interlock the crowbar charge at fast_1p32V_3p60V_m40C and 50 pF is 0.005 pC over both
edges, against 0.014 pC for the core-driven NMOS alone. With the NAND's P_G input tied to vddio
(no falling interlock) it is 1.171 pC, tnov_f over n_g2 is -0.290 ns and the peak current 4.95 mA.
A triangle of half that peak over the 0.503 ns in which both kinds of transistor are above their
threshold gives 1.245 pC, against 1.168 pC simulated on that edge. Finding 14 of the design review
gave 0.92 pC an edge with its own ungated driver.

The NAND is skewed (PMOS 4 um, NMOS 2 um), so il falls only once P_G is well up and rises early on
the rising edge. With 2 um PMOS and 4 um NMOS tnov_r over n_g2 fell to 0.164 ns at
ff_1p32V_1p60V_m40C and tnov_f over n_g2 to 0.200 ns at fast_1p32V_3p60V_m40C, against 0.216 and
0.320 ns with the skewed NAND (report, Parallel variant: widths and interlock).

=========  ===========  ==========================  ==========================
Core (um)  Parallel     margin_hl at 30 / 50 pF     margin_lh at 30 / 50 pF
           (um)         (ns)                        (ns)
=========  ===========  ==========================  ==========================
300        100          0.52 / 1.24                 1.09 / 1.09
400        50           -0.28 / -0.06               1.32 / 1.31
400        100          0.74 / 1.64                 1.08 / 1.07
550        100          1.01 / 2.10                 1.07 / 1.07
=========  ===========  ==========================  ==========================

The table is for ss_1p08V_1p60V_m40C, where the margin binds. 50 um of parallel NMOS is too little
there. More core width buys falling margin at the cost of pad capacitance, while the rising margin
stays at 1.07 to 1.09 ns with 100 um in parallel, because the rising edge waits for the interlock. We keep 400 um
and 100 um, which the first study had also used.

Core-driven NMOS alone
----------------------

If the second shifter, level-down and interlock are unwanted, the core-driven NMOS alone works at
900 um with two N_EN pairs and five N_D delay gates. Its tnov_f of 0.202 ns at ff_1p32V_1p60V_125C
and margin_hl of 0.227 ns at ss_1p08V_1p60V_m40C and 30 pF leave little for extraction, and
1000 um would give 0.38 ns of margin_hl at that point.

Discharge from an ideal gate step
---------------------------------

The gate steps to its top in 20 ps and the NMOS pulls 50 pF from vddio to 30 % of vddio. The hand
estimate is C times the swing over the saturation current, read from a DC run of the same device
with the drain at 65 % of vddio. The report covers 300 to 1000 um at 1.6, 3.0 and 3.6 V, with ss
models at 125 C (vdd 1.08 V) and tt at 25 C (vdd 1.2 V).

======  =========  ======  ==============  =========  ===============  =========  ============
Models  vddio (V)  W (um)  core gate (ns)  hand (ns)  vddio gate (ns)  hand (ns)  VOL core (V)
======  =========  ======  ==============  =========  ===============  =========  ============
ss      1.6        400     10.13           10.00      2.50             2.40       0.128
ss      1.6        900     4.53            4.44       1.17             1.07       0.047
ss      3.6        400     20.51           20.54      0.97             0.89       0.128
ss      3.6        900     9.08            9.12       0.50             0.39       0.047
======  =========  ======  ==============  =========  ===============  =========  ============

The core-gate times agree with the estimate within 6 %. The vddio-gate times run longer than the
estimate at the widest devices, because the device leaves saturation before the pad reaches 30 %.

What was not run
----------------

Extraction, power-up and rest leakage were not run in this study. The review found
powerup_gate_v at most 0.114 V with this P-gate stage and the standard pad's vdd detector, and at
most 0.0115 uA of rest leakage from 735 um of NMOS. That covers the 500 um of the parallel variant
but not 900 um alone. The parallel variant's n_g2 is a new vddio-driven gate, and its hold-off
while vddio rises with vdd absent (through the second bp_level_up's reset) has not been simulated,
nor has the stress on the second bp_level_down.
