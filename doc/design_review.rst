Design review
=============

These tables hold every finding against the plan in "bridgepads architecture" and the test,
bench row or run that covers it. The first table follows the twelve findings of "Design review
of the architecture", and the second holds three cases from a second review of the plan. When
the part that covers a row lands, we change its last column to the test or signoff row that now
runs, and until then the part stays in ``signoff/pending`` under its own key.

So far bp_schmitt, bp_level_up, bp_nonoverlap and the first pad, bp_pad_out_standard, are
built, with the pad template, the characteriser, the hardening deck and the sign-off
configuration. A row that depends on a later part names that part.

Findings of the architecture review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - With vdd at 0 V and vddio ramped to 3.3 V (tt, 25 C) the level shifter's latch settles
       by node capacitance. With 12 fF on y and 10 fF on y_n the standard pad's p request
       comes up low and the pad drives vddio.
     - high
     - Every output and bidirectional pad holds a vdd detector on vddio. It drives ``rst`` of
       bp_level_up and an HV NMOS that holds N_G low. New locked rows powerup_leak (at most
       1 uA) and powerup_glitch (at most 10 % of vddio). Case 1 below tightens the rule.
     - Rows standard_powerup_leak and standard_powerup_glitch of ``benches/out_standard.sp``
       at every corner and both loads, each from both ramp times and both starting states of
       the shifters' latches (``signoff run``). standard_powerup_glitch is met;
       standard_powerup_leak is not met yet and stays in ``signoff/pending`` (see the review of
       bp_pad_out_standard below). The improved_ and inout_ rows come with those pads.
   * - 2
     - The core-driven NMOS was sized from linear-region currents. In saturation (L = 0.6 um,
       ss, 125 C) it gives 15, 61 and 272 uA/um at 1.08, 1.6 and 3.0 V of gate, ratios of 4
       and 17 rather than 2.4 and 5. 300 um pulls 50 pF to 30 % in 23.6 ns at a 3.0 V bus and
       27.6 ns at 3.6 V, past the 20 ns access-time row before any other delay. 3.6 V was
       not a corner.
     - high
     - The HV NMOS study reports the transient discharge time at 1.6, 3.0 and 3.6 V and
       compares it with C times swing over Idsat. We expect 550 um or more, or the dual-drive
       variant. Bench corner ss_1p08V_3p60V_125C is added.
     - ``benches/hv_nmos_drive.sp`` and its study, rows spi_tvd_improved_hl and
       spi_tvd_improved_lh at ss_1p08V_3p60V_125C. Not yet covered. Comes with the HV NMOS
       study and bp_pad_out_improved.
   * - 3
     - Removing the N_D delay does not fail tnov_r. With representative sizes tnov_r is 6.10
       against 6.11 ns (ss, 1.6 V), 3.52 against 3.52 ns (tt, 3.3 V) and 2.13 against 2.13 ns
       (ff, 3.6 V). P_G cannot fall until P_D has risen, so the shifter sets tnov_r.
     - high
     - Locked row tnov_pd (P_D at 80 % of vddio to N_D at 50 % of vdd, at least 0) states the
       P-gate driver's own break-before-make, and the fault points at it. Without the delay it
       goes negative by about the shifter's delay at every corner.
     - ``[[fault]]`` no_nd_delay with ``fails = spec:improved_tnov_pd``, and the clean pad
       passing improved_tnov_pd at every corner. Not yet covered. Comes with
       bp_pad_out_improved.
   * - 4
     - Dead times are worst with vdd high and vddio low, which no corner paired. An improved
       pad tuned to pass the first seven corners (least tnov_f 0.47 ns) gives tnov_f of -0.05 ns (ff,
       125 C), -0.02 ns (fs, 125 C) and 0.12 ns (fs, -40 C) at vdd 1.32 V and vddio 1.6 V.
     - high
     - Nine bench corners split the supplies and the devices, among them
       ff_1p32V_1p60V_m40C, ff_1p32V_1p60V_125C, fs_1p32V_1p60V_m40C and
       fs_1p32V_1p60V_125C. They are in the locked limits file now.
     - Rows standard_tnov_r and standard_tnov_f at all fourteen corners and both loads
       (``signoff run``, figures in doc/datasheets/bp_pad_out_standard.rst). The improved and
       inout rows come with those pads.
   * - 5
     - N_EN taken from P_D races the rise of P_G. On a falling output into 50 pF with a
       400 um PMOS (0.71 pF of gate), tnov_f is -2.70, -0.98 and -0.07 ns at
       typ_1p20V_1p60V_25C for P-gate pull-ups of 10, 20 and 40 um, and still -0.13 ns with a
       stronger shifter.
     - high
     - N_EN stays P_D shifted back to 1.2 V, with a delay sized against the rise of P_G at the
       split corners. If that cannot hold tnov_f at 0.2 ns within the access-time limit, the
       pad also senses P_G, and the study documents that variant.
     - Rows improved_tnov_f and inout_tnov_f at every corner and both loads. Not yet covered.
       Comes with bp_pad_out_improved and bp_pad_inout.
   * - 6
     - The level shifter was sized into 5 fF. With PMOS 0.3/1.0 um and NMOS 2/0.45 um at
       slow_1p08V_1p60V_125C, P_D reaches 50 % in 6.9, 11.5 and 20.8 ns into P-gate pull-ups
       of 10, 20 and 40 um. That puts the rising access time at 22 to 32 ns against a 20 ns
       row.
     - high
     - The latch drives only a small HV inverter pair inside the leaf, and the leaf is
       characterised at its real load. A 1.0/0.45 um and 8/0.45 um latch rose in 1.3 ns into
       20 fF and still switched at sf_1p08V_3p60V_m40C.
     - bp_level_up drives y and y_n from an HV inverter pair and is sized into the gate of a
       20/0.45 um and 10/0.45 um HV inverter (66 fF at typ_1p20V_3p30V_25C). ``benches/level_up.sp``
       switches it at all fourteen corners into that load, a to y in 0.31 to 1.26 ns, and its
       Liberty arcs pass ``signoff run``. In bp_pad_out_standard the shifters drive
       bp_nonoverlap, whose outputs drive that same inverter as the first gate-driver stage.
       Row spi_tvd_improved_lh comes with the SPI read bench.
   * - 7
     - The plan's figure names did not match the lock. spi_read printed tvd_improved_ns where
       the lock reads tvd_improved_lh_ns and tvd_improved_hl_ns, and lv_stress_v and
       hv_stress_v had no definition. Twelve locked rows would have found no figure and
       failed.
     - medium
     - The plan's bench table now carries the lock's names and defines every figure.
     - The first whole signoff run with each bench, in which every row is measured. For the
       schmitt bench this comes with bp_schmitt now, and for every other bench with its cell.
   * - 8
     - A spike filter timed by LV gates cannot meet 10 ns and 25 ns at every corner. A 20-stage
       LV chain spreads 2.64 times from ff, -40 C to ss, 125 C, and sg13g2_dlygate4sd3_1
       spreads 2.37 to 2.60 times, so 10 ns at the fast corner becomes 24 to 26 ns at the
       slow one.
     - medium
     - The filter time comes from an rppd resistor and a cmim capacitor with a Schmitt
       decision. Slow corners carry worst-case and fast corners best-case resistors and
       capacitors. The spread arithmetic is done before layout. Case 2 below adds a rule.
     - Rows filter_suppressed and filter_passed at every corner. Not yet covered. Comes with
       bp_spike_filter.
   * - 9
     - The CI budget assumed 8 cores. The full library counts about 147 core-minutes of
       characterisation, 56 of benches, 32 to 107 of the upset study and 60 of the rest, 300
       to 370 in all. On 2 cores that is 150 to 185 minutes, past the 60-minute limit and CI's
       120-minute cut-off.
     - high
     - A budget of 100 core-minutes, characterisation grids of 3 by 4 with both edges per run,
       one deck run per bench point, the upset rows at two corners in CI and at every corner
       under ``make corners``, and the kit comparison outside CI. Two of its corners run in CI
       since the comparison was built (see Found while building the kit comparison).
     - ``.ci/run`` prints the wall and CPU time of each stage, each closing note gives them,
       and reviews rerun it under ``taskset -c 0,1``.
   * - 10
     - A 1 A clamp bench breaks the overstress rule, and the clamp had no place in the frame.
       A 757 um clamp holds 6.85 V at 1 A (tt) and 7.97 V (ss, 125 C). Holding under 4 V
       needs about 2,300 um, about 70 um of height, plus the timer and trigger.
     - medium
     - Overstress rows apply to functional benches only. The clamp sits in the supply pads
       at y = 3 to 146 um. hold_v is measured with its basis stated, and no HBM rating is
       claimed.
     - Rows clamp_leak, clamp_hold and clamp_trigger of the clamp bench, and the supply pads'
       DRC and LVS. Not yet covered. Comes with bp_esd_clamp and the supply pads.
   * - 11
     - A 1.0 um side keep-out is too small beside kit cells. The kit's pads and fillers draw
       NWell 0.62 um past their side edges, so our NWell 1.0 um inside ours sits 0.38 um from
       theirs, under NW.b (0.62 um) and NW.b1 (1.8 um).
     - medium
     - A 2.5 um side keep-out for NWell, Activ, GatPoly and ThickGateOx, which leaves 1.88 um
       to a kit neighbour's well. bp_ring_sample also places sg13g2_Filler2000 and
       sg13g2_IOPadIn beside our pads in both flips.
     - ``tests/test_template.py`` now. Later bp_ring_sample through signoff drc and lvs,
       which comes with the ring cells.
   * - 12
     - A figure of the plan was wrong. The kit's 30 mA pad has 66 um of NMOS (15 fingers of
       4.4 um), not about 130 um.
     - low
     - Corrected in the plan.
     - None needed.

Cases of the second review
--------------------------

The level shifter of case 1 is built; the pads of cases 1 and 3 and the filter of case 2 are
not. Case 2 was shown on a plain RC model with ideal sources
(``doc/reports/issue6_cases.txt``). A single pulse needs 16.04 ns to cross the 60 % threshold,
a single 10 ns spike peaks at 43.5 %, and two 10 ns spikes 2 ns apart reach 65.5 % and switch
the output. With the capacitor reset to the rest level, the same burst peaks at 43.5 % and the
single-pulse figures are unchanged. Case 3 was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 24 8 16 36 16

   * - Case
     - Severity
     - Status
     - Rule for the part's design
     - Pending key
   * - 1. Reset may release a wrong shifter latch before vdd can correct it. With vdd at 0 V
       and vddio at 3.6 V a latch powers up in the a = 1 state behind ``rst``. When the
       detector releases ``rst`` near 0.6 V of vdd, the pull-down that should flip the latch
       has 0.6 V on its gate against a threshold of up to 0.67 V and a fully driven PMOS,
       so an output transistor
       drives the bus until vdd is much higher. Layout capacitance always picks one latch
       state, so powerup_glitch can pass while mismatched silicon fails.
     - high
     - Half built. In bp_level_up, rst pulls the latch node x to vss (XN_RST) and cuts the a
       pull-down off (XN_EN), so x_n is pulled up. ``benches/level_up_powerup.sp`` ends with x
       at 0.0 % and x_n at 100.0 % of vddio at all fourteen corners, both ramps and both load
       swaps, and the switching bench resets the a = 1 state at every corner. The pads'
       powerup_glitch from both latch states comes with the output pads.
     - ``rst`` forces the level shifter's latch nodes themselves to the a = 0 state, not only
       y and y_n. powerup_glitch is run from both initial states of each latch.
     - For bp_pad_out_standard, rows standard_powerup_glitch and standard_powerup_leak: every
       power-up run of ``benches/out_standard.sp`` starts one shifter's latch set and the other
       reset, once each way. The improved and bidirectional pads stay under
       ``todo:case:reset_latch``.
   * - 2. The RC spike filter adds up short spikes and passes a burst. With a time constant of
       17.5 ns and a 60 % threshold both single-pulse rows are met, yet two 10 ns spikes 2 ns
       apart switch the output although no level held for the filter time. A bench that
       starts settled and applies one pulse never shows this.
     - medium
     - Not built yet. Comes with bp_spike_filter.
     - The filter discharges its capacitor quickly to the rest level whenever the input
       returns to the present output level. The spike_filter bench measures suppressed_ns
       with pulse pairs at short gaps as well as single pulses, in both polarities.
     - ``todo:case:filter_burst``
   * - 3. The optional parallel vddio-driven NMOS is outside the interlock and the dead-time
       rows. On a rising output n_g falls at 0.5 ns, P_G at 3 ns and the parallel gate, after
       its own shifter and driver, at about 3.5 ns. tnov_r reads 2.5 ns and passes while the
       parallel NMOS overlaps the PMOS by 0.5 ns. On a falling output nothing makes the
       parallel gate wait for N_EN or P_G. bp_pad_inout inherits the fault.
     - high, if the variant is chosen
     - Not built yet. Comes with the HV NMOS study and the output pads.
     - If the parallel NMOS variant is chosen, its gate is interlocked with P_G in both
       directions. tnov_r and tnov_f are computed for each NMOS gate, and the bench prints the
       smaller.
     - ``todo:case:parallel_nmos_interlock``

Found while building bp_schmitt
-------------------------------

These came up while the first cell went through the flow. The figures are from
``signoff sim signoff/bridgepads.toml schmitt`` on the extracted netlist and from
``scripts/size_schmitt.py`` (``doc/reports/schmitt_sizing.txt``).

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The Schmitt falling threshold is lowest on a 1.6 V bus at -40 C with fast NMOS against
       slow PMOS. The architecture's starting sizing gives 31.5 to 32.0 % of vddio at
       fs_1p32V_1p60V_m40C, close to the 30 % row before any input protection.
     - medium
     - The input PMOS was doubled to 8 um (two fingers), the input NMOS cut to 1.2 um and the
       feedback PMOS widened to 1 um. After extraction the least falling threshold is 38.49 %
       (ss_1p08V_1p60V_m40C), the highest rising one 64.19 % (sf_1p08V_1p60V_125C) and the
       least hysteresis 7.02 % (ss_1p08V_3p60V_125C), from ``signoff sim
       signoff/bridgepads.toml schmitt`` with the 20 us ramp of ``benches/schmitt.sp``.
     - Rows schmitt_vt_rise, schmitt_vt_fall and schmitt_hysteresis at all fourteen corners in
       ``signoff run``.
   * - A bench whose output never switches can still print thresholds. With vdd at 0 V the
       output is noise around 0 V, and a crossing at vdd/2 = 0 gave thresholds near 0 %.
     - medium
     - The bench judges y at vdd/2 with a floor of 0.25 V, which is exactly vdd/2 at every
       corner, so a dead output makes the measure fail and the run error.
     - ``tests/test_schmitt_bench.py`` (bench with vdd at 0 V must fail).
   * - At the nine bench corners the logic check has no Liberty file and drove vddio as a
       signal and a only to vdd, so fourteen logic items failed on a working cell.
     - medium
     - The cell's entry in ``signoff/bridgepads.toml`` states vddio as a bias at the corner's
       vddio and a's input levels as 0 to vddio.
     - The logic check, 20 of 20 items at every corner.
   * - A datasheet figure that moves in its last printed digit when ngspice takes other time
       steps makes the rebuilt datasheet differ from the committed one on a host whose
       arithmetic differs. With a reltol changed in its seventh digit the schmitt bench's
       falling threshold moved by up to 0.05 % of vddio, one 50 ns step of its 100 us ramp,
       and 15 of 72 printed figures changed.
     - low
     - The bench takes 2 ns steps on a 20 us ramp, which cut the largest move to 0.011 % of
       vddio. Thresholds are printed to 0.1 %, delays to 1 ps. The same nudge now changes no
       printed figure, but a value that lies closer than that to a rounding boundary can still
       flip on another host.
     - ``scripts/rounding_spread.py`` (``doc/reports/rounding_spread.txt``) and the rebuilt
       check on the Verilog models and datasheets.

Found while building bp_level_up
--------------------------------

These came up while the level shifter and the hardening deck went through the flow. The
power-up and switching figures are from ``python -m bridgepads.bench`` on the extracted netlist
(``doc/datasheets/bp_level_up.rst``).

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - Without rst the latch is left half resolved. With rst held at 0 V, vdd at 0 V and
       vddio ramped, the power-up bench ends with x between 0.2 and 51.2 % of vddio and y_n
       between 2.8 and 100 %, depending on corner, ramp and load
       (``doc/reports/level_up_sizing.txt``, schematic). This is finding 1 seen on the leaf.
     - high
     - rst on vddio resets the latch and the outputs follow it. The vdd detector that drives
       rst comes with the first output pad.
     - ``benches/level_up_powerup.sp`` (limits on y, y_n, x and x_n at the end of the ramp).
   * - The three pull-downs must win against the latch PMOS at sf_1p08V_3p60V_m40C, where
       their gates see 1.08 V. On the schematic, at 4 um they switched y in 19.8 ns, at 3 um
       not at all (``doc/reports/level_up_sizing.txt``).
     - high
     - 8 um in two fingers each, which switches in 1.06 ns at that corner after extraction.
       The design review below found the cliff about 100 mV of vdd under the lock's lowest vdd.
     - ``benches/level_up.sp`` at every corner.
   * - While vddio ramps, y rises to about two thirds of the momentary vddio before any
       device conducts, through the gate capacitance of its load. The worst is 29.2 % of the
       final vddio (0.47 V) at ss_1p08V_1p60V_m40C with a 10 us ramp. y_n lags vddio by as
       much.
     - low
     - None in the leaf. The peak lies under every HV NMOS threshold, and the design review
       below drove a 400 um output PMOS through a 40 um pull-up from it with under 1 nA of
       pad current. The bench prints y_peak_pct and yn_lag_pct but sets no limit on them;
       the pads' powerup_glitch and powerup_leak rows judge the effect.
     - ``benches/level_up_powerup.sp`` (printed), later the pads' power-up rows.
   * - The first Liberty files gave each of y and y_n the whole supply energy of an input
       edge that switches both, so the arcs check found twice the energy that ngspice draws
       (2728 against 1489 fJ at typ_1p20V_3p30V_25C).
     - medium
     - Outputs that switch on the same edge share that edge's energy in equal parts.
     - The arcs check of ``signoff run`` (186 of 186) and
       ``tests/test_characterise.py::test_outputs_switching_together_share_the_edge_energy``.
   * - ngspice stopped with "timestep too small" at the rst edge of the switching bench at
       80 ns when the maximum step was 20 ps, a breakpoint that met the step grid.
     - low
     - The bench runs with a 25 ps maximum step and gear integration. Its delays agree with a
       5 ps trapezoidal run within 1.3 %.
     - ``benches/level_up.sp`` at every corner in CI.

Found while building bp_nonoverlap
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The Liberty leakage of bp_nonoverlap at p = n = 1 (fast_1p32V_3p60V_m40C) was 693.6 pW
       where ngspice gives 10.37 pW. ngspice's default gmin of 1 pS on every junction carried
       more current than the devices leak at -40 C, and a floating node between two off PMOS
       sat at 3.26 V. In the same deck one operating point fell back to a transient start
       after gmin and source stepping had failed, and the next state read an input at its
       pwl value of time 0 instead of its dc value.
     - medium
     - The characteriser sets gmin to 1e-15 S for every leakage operating point (after each
       reset, which brings the deck's options back) and holds each input's pwl at the state's
       level, so that any fallback sees the same state.
     - The arcs check of ``signoff run`` (leakage items of all three cells) and
       ``tests/test_characterise.py`` (the leakage deck, and a stand-in whose leakage follows
       its input).
   * - Delay stages of minimum length gave a gap of 0.34 ns between the output gates at
       fast_1p32V_3p60V_m40C on the schematic, close to the pads' 0.2 ns dead-time limit
       before any predriver skew.
     - medium
     - The four delay inverters use L = 0.8 um. After extraction the least gap is 0.586 ns
       (fast_1p32V_3p60V_m40C, output falling) and the largest 3.51 ns
       (slow_1p08V_1p60V_125C, output rising).
     - ``benches/nonoverlap.sp`` at every corner, with a limit of 0.2 ns on both gaps.
   * - The GDS carried labels for ports only, so no net could be traced to an internal node
       of the schematic and node spacing could not be measured.
     - medium
     - The GDS writer labels every internal net once per metal on the metal's text purpose.
       The LEF writer leaves out labels that lie off the pin shapes and name no port, and
       still fails on a label that sits on a pin shape and names no port.
     - ``tests/test_gds.py``, ``tests/test_lef.py`` (stray and inner-net labels), and lvs,
       lef and rebuilt in ``signoff run``.

Found in the upset study
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - Choosing the polarity of the injected charge from the rest voltage alone put positive
       charge into nand_s of bp_nonoverlap, a node with NMOS diffusion only, and negative
       charge into nor_s, with PMOS diffusion only. No strike can do either, and in the first
       version of the study (``signoff sim`` of upset_nonoverlap at both CI corners) those
       searches drove the node past a rail at 9.6 to 15.9 fC, below the leaf's least.
     - medium
     - A node takes only the charge that its diffusions collect (n+ negative, p+ positive),
       and only where it moves the node away from its rail. A node without MOS diffusion
       keeps both polarities.
     - ``tests/test_upset.py`` (polarity by diffusion) and ``doc/upset.rst``.
   * - In the first version of the study, 10 pC pushed some nodes 45 to 89 V below vss, where
       the kit's junction models no longer clamp, and ngspice stopped with "timestep too small".
     - low
     - A trial ends once the struck node is 10 V past vss or the highest supply, and the search
       reports the charge it reached without an upset ("none to" in ``doc/upset.rst``).
       Charges in the pC range rest on models far outside their range and only rank nodes.
     - ``tests/test_upset.py`` (window below the least is noted).

Review of bp_level_up
---------------------

One fresh reviewer had the issue's requirements for the level shifter, the schematic, the
benches and the datasheet, and worked cases on the extracted netlist. No fault could be shown.
The cases that held were a reset against 20 fF on x_n, which favours the wrong latch state
(x stayed at or under 0.20 V, at four corners and both ramps), the power-up figures of the
datasheet, the contention corner with vdd lowered (1.06 ns at 1.08 V, 3.03 ns at 1.00 V, no
switching at 0.85 V), 2.5 ns input edges, and loads of 40 and 80 um PMOS pull-ups (1.07 to
2.69 ns). The reviewer pointed at the unbounded y_peak_pct, which is the low row above.

Found while building bp_pad_out_standard
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The kit's dantenna model, drawn as the pad's diode to vss, jumps from 1.36 pA to 379 pA
       between 0.102 and 0.104 V of reverse bias at ss and 125 C (0.23 to 35 pA near 0.078 V
       at 25 C), where a low pad sits. ngspice stopped with "timestep too small" at 10 of 28
       bench points, every 125 C corner among them, and signoff's arcs deck stalled at
       slow_1p08V_1p60V_125C.
     - high
     - The diode to vss is the drain junction of a 35 um sg13_hv NMOS with its gate on vss
       (XN_ESD), drawn in the output NMOS's own guard rings. The diode to vddio was a
       dpantenna at first and is now a gate-tied PMOS as well (finding 18 below).
     - lvs and arcs of ``signoff run``, and every point of ``benches/out_standard.sp``.
   * - The pad's operating point needs more than ngspice's default 100 Newton iterations;
       with the default it ends in NaN.
     - medium
     - ``itl1=500`` in the project's ngspice header. It was in ``[spice]`` of the sign-off
       configuration too, until the pad with MOS diodes and the new detector ran every point of
       its bench and every logic, liberty and arcs item without it.
     - Every simulation of ``signoff run`` and of the project.
   * - With 0.3/0.8 um, bp_nonoverlap's XN_DN2 let ng_d fall to -0.7 V on each falling output,
       pulled through the channel of XP_NOR_D, which put 4.3 V across XP_DN2 at a 3.6 V bus
       (row standard_hv_stress, at most 3.96 V).
     - high
     - XN_DN2 is 1.5/0.8 um. ng_d stays within 0.17 V of vss and the leaf's devices peak at
       3.82 V; the least gap of the leaf's bench falls from 0.681 to 0.555 ns (output rising,
       fast_1p32V_3p60V_m40C) and the other gap is unchanged.
     - ``benches/nonoverlap.sp`` at every corner, and standard_hv_stress.
   * - After that change the pad still passes 3.96 V in bp_level_up: XP_X (Vgs) reaches about
       4.0 V in the switching run at fast_1p32V_3p60V_m40C and fs_1p32V_3p60V_m40C, when x_n
       undershoots to -0.39 V, and XN_A (Vds) 4.03 to 4.07 V at sf_1p08V_3p60V_m40C in the
       10 us glitch runs (schematic). On the extracted pad the bench reads 4.03 V at
       fast_1p32V_3p60V_m40C and sf_1p08V_3p60V_m40C and 4.24 V at fs_1p32V_3p60V_m40C, both
       loads (``make bench-values``, doc/reports/out_standard_values.csv's run).
     - high
     - Fixed in bp_level_up, see "Overstress in bp_level_up" below.
     - standard_hv_stress at every corner.
   * - The kit's dpantenna model, the pad's diode to vddio, still stops ngspice in a power-up
       run at 2 of the 28 bench points (fs_1p32V_1p60V_125C 30 pF and sf_1p08V_1p60V_125C
       50 pF, "timestep too small" at its dparea instance). signoff then writes no figure of
       any standard_ row.
     - high
     - The diode to vddio is the drain junction of a 176 um sg13_hv PMOS (16 fingers of 11 um)
       with its gate on vddio, drawn in the output PMOS's rings (XP_ESD). Its drains hold
       33.4 um2 and 182 um of junction against the dpantenna's 28.8 um2 and 50.4 um, and the
       pad holds no kit diode model any more.
     - Every point of ``benches/out_standard.sp`` in ``signoff run``, and
       ``tests/test_protection.py`` (both junctions against the kit model's own drain
       formula, and the dpantenna's area and perimeter).
   * - The power-up leak runs step at a hundredth of a microsecond on the 10 us ramp and a
       microsecond on the 1 ms ramp. Before the detector's MIM (review below) the output NMOS
       turned on for about 10 ns while det rose late, which such steps do not resolve: the
       bench read at most 0.30 uA where a 0.2 ns step gave 557 uA at typ_1p20V_3p30V_25C.
     - high
     - The 10 us leak runs step at 1 ns. ``scripts/leak_step.py`` ran them at 0.1 ns at three
       corners, both latch starts: the old 10 ns step read up to 34 % low, and a 2 ns step
       moved the printed figure by 8.1 % while the latches were let go at 51 ns and by 14.6 %
       at sf_1p08V_3p60V_m40C once they were let go at 2 ns. The 1 ns step moves it by at most
       1.4 % (``doc/reports/leak_step.txt``). The 1 ms runs keep
       a 1 us step; they read under 0.003 uA, and a 0.1 ns step there (11 million points) was
       not run, so a pulse much shorter than 10 ns on that ramp is not ruled out.
     - standard_powerup_leak, and ``tests/test_leak_step.py``.
   * - signoff's logic check tells a floating output by pulling it towards each rail for a few
       nanoseconds with about 40 uS, about 0.25 pF worth of charge. The pad's 0.29 pF stops
       short of 10 % of the rail, so every step with c2p_en low fails at every corner.
     - medium
     - ``python -m bridgepads.tristate`` (make tristate, in CI) checks drive, level and float of
       the pad in all four input states with a 10 kOhm pull for 60 ns each way, and the
       en_in_swap fault is caught by it. The logic items stay in ``signoff/pending`` as a
       ``tool:`` row.
     - ``tests/test_tristate.py`` (the pad's schematic passes, the swapped one fails in the
       two states that the swap changes) and the en_in_swap fault of ``signoff run``.
   * - The bench's solver choices decide whether it runs at all. With KLU a 1 ms power-up run
       of the extracted pad took minutes instead of seconds; without it the first operating
       point failed at the fast -40 C corners; a 1 ms ramp stopped where det switches near
       0.56 V of vddio; and releasing the latch nodes within 1 ns stopped the glitch runs.
     - medium
     - The bench now keeps gear integration without KLU and noopiter, each with its reason in
       the deck: without gear the hi-Z figure read 0.26 uA at typ_1p20V_3p30V_25C against
       0.5 nA, and without noopiter the operating point with the pad driven high failed at five
       corners. rshunt and the raised gmin are out (see "Found while meeting the standard pad's
       rows"). The latch nodes are now released between 1 and 2 ns, and ``[spice]`` of the
       sign-off configuration no longer raises itl1: with both changes every point of the bench
       finished and every row was met, and the logic, liberty and arcs checks gave the same
       verdicts as before (only the pad's logic items fail, under their 'tool:' row). The
       glitch runs carry a step control of their own (next section).
     - Every point of ``benches/out_standard.sp`` in ``signoff run``.
   * - The bench costs about 50 s of CPU a point on the extracted pad, 28 points a run, and the
       characterisation of the pad about 20 CPU-minutes, against a CI budget of 100
       core-minutes for the whole library.
     - medium
     - The pad's datasheet reads a committed copy of the bench's values
       (doc/reports/out_standard_values.csv, ``make bench-values``), so the bench runs once in
       CI, in ``signoff run``. ``make test`` then compares the copy with the run's own values
       and fails on any figure that differs by more than 1 % and its printed step.
     - ``python -m bridgepads.values`` in ``make test``, and ``tests/test_values.py``.

Review of bp_pad_out_standard
-----------------------------

One fresh reviewer had the issue's requirements, the schematic, the layout generator and the
sizing reports, and worked cases on the schematic and the extracted netlist with the kit's
diode models removed. The cases that held were the dead times at all fourteen corners and both
loads (least 0.35 ns on the schematic, 0.49 ns extracted), the delays against the kit's
sg13g2_IOPadTriOut30mA at typ_1p20V_3p30V_25C and 30 pF (3.48 and 2.99 ns against 3.62 and
3.14 ns on the kit's schematic), vdd ramped up and down with c2p_en low (0.012 % of vddio at
most) and vddio ramped with vdd present (0.66 uA at most).

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - While vddio ramps with vdd at 0 V, det reaches vddio too late. At typ_1p20V_3p30V_25C
       on a 10 us ramp det is 0.60 V at vddio 0.865 V, XLS_N's output n sits at 0.57 V, ng goes
       to vddio for about 10 ns and the pad draws 0.57 mA through the hold resistor; 124 uA at
       ss_1p08V_3p60V_125C and 3.8 uA at typ on the 1 ms ramp. XN_HOLD, 2 um, cannot hold ng
       against the 24 um pull-up of the N-gate driver.
     - high
     - An 18 by 18 um cap_cmim (about 490 fF) from det to vddio, XC_DET, under the upper vddio
       band, whose TopMetal1 is its top plate. MOS capacitors lose most of their value near
       0 V. The reviewer's 100 fF failed once a latch starts set (107.5 uA at
       typ_1p20V_3p30V_25C), 256 fF still failed at the -40 C corners and 296 fF passed every
       corner; the MIM has about 1.7 times that. On the extracted pad with a 10 us ramp and
       either latch set the pad current is now at most 0.355 uA over all fourteen corners
       (sf_1p08V_3p60V_m40C, 50 pF), and at most 0.011 uA on the 1 ms ramp, in a helper's own
       decks that copy the bench's power-up part at a finer step. det moves by at most 21 ns on
       1 us vdd ramps.
     - standard_powerup_leak, with the bench's step limit noted above.
   * - The row reads the largest pad current, and a charging spike of the output gates when det
       switches counts in it: 1.5 to 1.9 uA for a few nanoseconds at sf_1p08V_3p60V_m40C on the
       schematic, 2.3 to 7.6 uA at the -40 C corners extracted, while no steady current flows.
     - high
     - No change. The row's definition is the lock's ("largest pad current"), and the spike is
       a real current into the pad pin. A design that keeps the gates still while det switches
       meets it.
     - standard_powerup_leak.

Found while building the kit comparison
---------------------------------------

These came up while ``make compare`` put bp_pad_out_standard beside the kit's
sg13g2_IOPadTriOut16mA and sg13g2_IOPadTriOut30mA on bench out_standard. The figures are
from doc/reports/compare_bp_pad_out_standard.csv.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The deck's hi-Z figure is the largest pad current over the held time. In the kit's pads
       it peaks at the edges of c2p (30.1 and 130.1 ns): 0.24 uA at typ_1p20V_3p30V_25C for
       the 30 mA pad, where its current at rest is about 1.1 nA.
     - medium
     - The table gives the current at rest beside the largest, read from the deck's raw file at
       the end of each held level, and the datasheet says what the largest includes.
     - tests/test_compare.py, test_rest_current_against_dc_runs.
   * - In the kit's switching run its dantenna and dpantenna are linear capacitors at zero
       bias, which is more than they hold at the pad's bias. The pad capacitance of the 30 mA
       pad is 0.254 pF that way and 0.218 pF with its diode models (typ_1p20V_3p30V_25C), so
       the kit's delays carry about 36 fF more load than they would, about 0.1 % of 30 pF.
     - low
     - No other remedy runs in ngspice ("Tried on this machine" in the architecture), and the
       effect is small beside the load. The capacitor of the kit's DCNDiode is compared with a
       hand calculation from its drawn size (67.7 fF).
     - tests/test_compare.py, test_dcndiode_against_its_drawn_size.
   * - The comparison's 45 runs over every Liberty corner take about 3.3 core-minutes, and the
       last two CI runs took 95.9 and 89.8 core-minutes of the 100. CI reruns
       typ_1p20V_3p30V_25C and typ_1p20V_1p60V_25C only (1.4 core-minutes), so a change that
       moves the other three corners of the committed table passes CI.
     - medium
     - The datasheet says which corners CI reruns; ``make compare`` remakes the whole table.
     - ``make compare`` outside CI; ``compare-check`` in ``make test`` for the two corners.

Review of the kit comparison
----------------------------

One fresh reviewer had the issue's requirements, the architecture's kit comparison row and
the comparison as first built, in which the kit's diodes were capacitors in every run, and
reran parts of it with the kit's diode models and at other gmin. It found three faults, all
in the kit's columns.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - With the kit's diodes as capacitors their leakage is gone from the kit's current at rest,
       4.5 pA for the 30 mA pad at typ_1p20V_1p60V_25C against our 57 pA, a ratio of 12.7 in
       the wrong direction. With the kit's diode models the hi-Z run finishes at every Liberty
       corner and reads 341 pA.
     - high
     - The kit's runs are split before the deck's hi-Z run. The switching run keeps the
       capacitors, and the hi-Z run and the operating points use the kit's diode models, so
       both pads carry real diodes and the deck's gmin. The ratio at that corner is now 0.166.
     - tests/test_compare.py, test_kit_runs_use_the_capacitors_only_before_the_hiz_run and
       test_rest_current_against_dc_runs (a DC run of the kit's 30 mA pad with its diode
       models, within 10 %).
   * - Zero-bias capacitors put 10 to 22 % too much on the kit's pad capacitance, 0.254 pF
       against 0.218 pF with the diode models for the 30 mA pad at typ_1p20V_3p30V_25C, so our
       ratio read 1.06 where it is 1.24.
     - medium
     - Fixed with the hi-Z run above, which gives the pad capacitance.
     - test_pad_capacitance_against_an_ac_run (AC at half of vddio with the diode models, within
       15 %).
   * - VOL and VOH at 3 mA are transient readings at the deck's times. The kit's 16 mA pad has
       not settled by then and reads 0.517 V (30 pF) and 0.424 V (50 pF) at
       typ_1p20V_1p60V_25C, where its operating point is 0.782 V, so it fails VOL outright
       rather than settling slowly.
     - medium
     - The deck stays unchanged. Each cell also gets an operating point per corner with 3 mA
       into and out of the pad, printed as the DC rows (0.782 V and 2.307 V for the 16 mA pad
       there, 0.120 V and 0.120 V for ours).
     - test_operating_point_against_the_settled_deck (the kit's 30 mA pad at
       typ_1p20V_3p30V_25C, DC and transient within 3 mV).

Findings of the turn-3 review
-----------------------------

These are findings 16 to 19 of "Design review of the architecture", measured on a clean clone
of what had landed. The figures are from ``signoff sim signoff/bridgepads.toml out_standard``
on the extracted pad, committed as ``doc/reports/out_standard_values.csv``, which the pad's
datasheet reads and ``make test`` compares with the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 16
     - vddio ramped in 100 ns with vdd at 0 V: ng reaches 1.6 V at typ 3.3 V and sf -40 C
       3.6 V, and the pad sinks 0.78 and 1.03 mA into its load. The 2 um XN_HOLD loses against
       the 24 um pull-up of the N-gate driver.
     - high
     - While det is high, an 8 um PMOS (XP_PPRE, gate det_n) holds the P-gate driver's input
       high and an 8 um NMOS (XN_NPRE, gate det) holds the N-gate driver's input low, so the
       drivers themselves hold both output transistors off. The first try, gating the first
       driver stages as a NOR and a NAND, met the row too, but its series devices could not be
       drawn by the block builder without crossing taps, and the holds cost no delay. New locked
       row powerup_gate_v (at most 0.3 V).
     - standard_powerup_gate at every corner and both loads, from both latch starts: at most
       0.195 V (fs_1p32V_3p60V_m40C, 50 pF). ``tests/test_out_standard.py`` holds the printed
       figure to the saved gate waveforms within 5 %.
   * - 17
     - The vdd detector's ratioed pull-up drew 0.77 uA from a 3.3 V bus while vdd was up
       (Liberty leakage 2,533 nW at typ_1p20V_3p30V_25C).
     - medium
     - A detector whose every path from vddio to vss passes an off device once vdd is up: a
       stacked sense pair, a store MIM that a fill PMOS charges while vdd is missing and that
       XP_TRACK hands to sense as vdd falls, and a leak PMOS held off by its gate
       (``doc/reports/vdd_detect_sizing.txt``). New locked row rest_idd_ua (at most 0.1 uA).
     - standard_rest_idd at every corner: at most 0.039 uA (ff_1p32V_1p60V_125C).
       ``tests/test_out_standard.py`` holds the figure to the sum of the lone devices' currents
       within a factor of 1.5.
   * - 18
     - The kit's dpantenna stops ngspice in power-up runs at fs_1p32V_1p60V_125C and
       sf_1p08V_1p60V_125C, so signoff writes no figure of any standard_ row.
     - high
     - Both primary diodes are drain junctions of gate-tied MOS devices (XN_ESD and XP_ESD,
       above).
     - All 28 points of ``benches/out_standard.sp`` finish.
   * - 19
     - The CI budget of 100 core-minutes cannot hold the library; one pad's signoff work,
       bench and characterisation come to about 50 core-minutes.
     - medium
     - CI stays under 45 minutes wall on this 8-core machine, prints each stage's wall and CPU
       time, and each closing note splits the pad's share. The bench costs more now (gate
       runs, rest points and the finer leak step), and no corner or run was dropped.
     - ``.ci/run`` stage times and the closing notes.

Overstress in bp_level_up
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - At the 3.6 V, -40 C corners the pad's bench read 4.03 to 4.24 V across HV devices.
       In the switching run, XN_A let x_n go while XP_XN was not yet on, and its own charge
       and the fall of x took x_n to -0.43 V, 4.03 V across XP_X (fast_1p32V_3p60V_m40C). When
       vdd fell, rst_n fell from vddio to 0 V and pulled the floating s_a to -0.47 V through
       XN_EN while x_n sat at vddio, 4.07 V across XN_A (sf_1p08V_3p60V_m40C). The 4.24 V at
       fs_1p32V_3p60V_m40C was bp_nonoverlap's nor_s, taken below vss by the bench's forced
       latch start while rshunt held it near 0 V.
     - high
     - XP_EN (0.6/0.45 um, gate rst_n) holds s_a at vddio during reset, and two 0.6 um NMOS
       keepers hold the low side of the latch (XP_X and XP_XN now 0.5/0.45 um). The leaf is
       31.2 um wide (was 28.3). nor_s needs no change: without the bench's rshunt it stays
       within its rails.
     - standard_hv_stress: at most 3.83 V at 27 of 28 points (fast_1p32V_3p60V_m40C, 50 pF).
       The 28th is the latch flip of the next section. The leaf's own benches
       (``benches/level_up.sp``, ``benches/level_up_powerup.sp``) and
       ``doc/reports/level_up_sizing.txt``.
   * - The first version of that fix made XN_RST 0.6 um so that it shared a diffusion with a
       keeper. It then lost the reset race while vddio rose: the pad drew 82 uA in a 10 us leak
       run and moved 50 % of vddio in a glitch run at sf_1p08V_3p60V_m40C (schematic).
     - high
     - XN_RST is 2 um again. On the schematic the three cold 3.6 V corners read at most 3.81 V,
       0.62 uA and 2.6e-6 % with it.
     - standard_powerup_leak and standard_powerup_glitch at every corner.

Found while meeting the standard pad's rows
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The bench's rshunt (1e12 Ohm from every node) and gmin (1e-11 S) draw picoamperes, as
       much as the new detector's own leakage. With them the operating point at vdd 0 V found
       det low, the glitch runs started with the shifters out of reset, and the pad moved 50 % of
       vddio at typ_1p20V_3p30V_25C; rshunt also added about 1.8 nA to rest_idd_ua.
     - high
     - rshunt and gmin are out of the bench. Without them the same operating point finds det
       high, and every point converges. noopiter stays, with its reason in the deck.
     - Every point of ``benches/out_standard.sp``.
   * - A chain of three 0.3/10 um fill PMOS left two nodes between long channels. In the 100 ns
       runs the model's charge split took them to -4.8 V (extracted) and -2.7 V (schematic),
       which the stress step read as 5.95 V across XP_FILL1.
     - high
     - One 0.3/10 um fill PMOS and a 0.3/10 um XP_TRACK, so no node sits between two long
       channels. The stress of the same run fell to 3.69 V.
     - standard_hv_stress.
   * - In the 1 ms glitch run with the P latch started set, as vdd falls through about 0.36 V
       and det starts to rise, XLS_N's latch flips to its set state within one 3 ns step at
       fs_1p32V_3p60V_m40C, 30 pF, and the pad is pulled to vss: powerup_glitch_pct 52.7 % and
       6.94 V across bp_nonoverlap's XP_NOR_P. sf_1p08V_3p60V_m40C, 50 pF, reads 50.0 % in the
       same run. At a step of a thousandth of the ramp the same run stopped with "timestep too
       small" at sf_1p08V_3p60V_m40C, 30 pF.
     - high
     - The solver, and the bench now controls its step. Nothing in the pad can move the latch in
       that step: XN_A, its only pull-down with an input, has its gate near 0 V, and the flip
       went back within 200 ns. The same run stepped at about 0.14 ns through the detector's
       trip shows no flip: the latch node stays within 1.3 mV of vss and the pad within 40 uV
       of vddio/2 (sf_1p08V_3p60V_m40C, 50 pF, P latch started set). The flips moved between
       points with every change of solver settings: with the deck's own steps 5 of 56 1 ms runs
       flipped in one sweep of all points and both starts (1 of 56 in the study's run below,
       with the 2 ns latch release), with the step held to 100 ns 1 of 28, with a 20 ns step
       only while det_n lay between the rails 3 of 56, and reltol 1e-4, trtol 1 or maxord 1 each
       moved the flip to the other of the two points tried. The glitch
       runs now carry a step control on a node of its own, a sine on 1 nF that ngspice's step
       control follows: about 0.5 ns while det lies between 0.5 and 99.5 % of vddio, about
       17 ns while only det_n does, and nothing elsewhere. With it all 56 runs of each ramp read
       under 0.016 %, at about a quarter more time points on the 1 ms ramp, and the six runs
       repeated at the fine step agree with it.
     - standard_powerup_glitch and standard_hv_stress at every point.
       ``scripts/glitch_step.py`` and ``doc/reports/glitch_step.txt`` run every 1 ms glitch run
       with the step control on and off, and three points at the fine step.
   * - The glitch runs stepped at a fiftieth of the ramp, 20 us on the 1 ms ramp. The shifters
       flipped inside one step when det let go, which read as a 50 % glitch that a 0.5 ns step
       does not show.
     - medium
     - The glitch runs step at a five-thousandth of the ramp. At a thousandth the 1 ms run still
       stopped with "timestep too small" at sf_1p08V_3p60V_m40C, 30 pF, as det let go.
     - standard_powerup_glitch.
   * - td_nmos and td_pmos ran from c2p to the output gate, not from the gate to the pad.
     - low
     - Gate to pad at 50 %, as Section 3.2 of "An Improved I/O Pin for Serial Communication
       Interfaces" defines.
     - ``tests/test_out_standard.py``, against the waveforms.

Review of the vdd detector
--------------------------

One fresh reviewer had the issue's requirements and the detector as first designed (stored
charge only, no leak PMOS), and worked cases on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - With vdd low the detector had two stable states, and only the stored charge, delivered
       at the rate vdd falls, moved it to "vdd missing". At ff_1p32V_1p60V_125C a 20 ms fall
       of vdd to 0 V left det at 1.2 uV, and the whole pad kept driving 1.597 V with vdd at
       0 V. The falling trip fell with the fall time (0.163 V at 200 us, 0.089 V at 1 ms,
       0.025 V at 4 ms).
     - high
     - XP_LEAK, a 10/0.45 um PMOS from vddio into sense with its gate on vddio. Once vdd is
       gone it leaks more than the stacked sense pair, so sense can only settle at vddio. With
       its gate on det_n it would hold det high for good (16 uA and det stuck high with vdd up,
       typ_1p20V_3p30V_25C). Falls of 20 ms and 200 ms to 0 V and to 0.1 V now end with det
       high at all 23 points of the study, with falling trips of 0.14 to 0.37 V.
     - ``doc/reports/vdd_detect_sizing.txt`` (slow falls), made by
       ``scripts/size_vdd_detect.py``, and ``tests/test_sizing_studies.py``.
   * - A vdd held inside the hysteresis band while vddio comes up can leave det low: vdd at
       0.5 V (rising trip 0.733 V) and a 1 ms vddio ramp at typ_1p20V_3p30V_25C end with the
       pad driving vddio; a 10 us ramp ends with det high.
     - medium
     - No fix. Between its trips the detector has two stable states, which is what its
       hysteresis means, and which one a vddio ramp finds depends on the ramp. The study
       tabulates it at every point.
     - ``doc/reports/vdd_detect_sizing.txt`` (hysteresis band).
   * - Found after the review, in the study: after a long time with vdd up, the store node's
       operating point at every -40 C point is half of vddio, and at the five -40 C, 1.6 V
       points a slow fall then leaves det low for the whole 20 ms hold.
     - high
     - Open. At -40 C the devices' leakage lies under ngspice's conductance floor, so these
       runs show the simulator there rather than the circuit, and no run shows the level the
       store node reaches in silicon. A detector that catches any fall at every temperature
       without stored charge needs a standing current, which the specification's
       rest_idd_ua row allows at 0.1 uA but the detector's own rule of no standing path does
       not.
     - ``doc/reports/vdd_detect_sizing.txt`` (falls after a long time with vdd up).

Found while building bp_level_down
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - The rising edge of a couples into a_n through the channel of XP_SHIFT while it still
       conducts. With an inv_x2 output stage a_n rose 0.16 V over vdd, 1.48 V across the LV
       NMOS gate at fs_1p32V_3p60V_m40C (1.473 V at fast_1p32V_3p60V_m40C) against the 1.45 V
       limit. bp_level_up's real y edge into this cell and a P-gate stage (295 to 867 ps,
       10 to 90 %) gave 1.477 V as well, so the bench's 0.25 ns edge was not the cause.
     - high
     - The output stage is an inv_x4, whose gates load a_n: 1.440 V at fs_1p32V_3p60V_m40C and
       1.434 V at fast_1p32V_3p60V_m40C. A wider XP_SHIFT coupled more than it clamped (6 um
       gave 1.448 V). The margin is 10 mV before the pad's own wiring is added. The fall delay
       grew to 0.712 ns at ss_1p08V_3p60V_125C, just over the 0.7 ns that the architecture's
       falling-path estimate gives the level-down.
     - ``benches/level_down.sp`` at all 14 corners on the extracted cell (its LV stress
       column); ``tests/test_level_down.py`` holds the figure to a second simulation of a_n's
       extremes.
   * - While vdd ramps with a low, y is not held low: the LV PMOS turns on at a lower vdd than
       the HV PMOS, and y follows vdd up to 0.349 V (10 us) and 0.270 V (1 ms) at
       sf_1p08V_3p60V_m40C, at a vdd of 0.56 V or less.
     - medium
     - None in the leaf. A keeper PMOS did not help, and 20 fF from a_n to vdd (0.18 V) would
       need a MIM. In the improved pad the vdd detector holds N_G low until about 0.6 V of vdd,
       but the two have not been simulated together.
     - ``todo:case:level_down_vdd_ramp`` in ``signoff/pending`` until the improved pad's
       power-up runs show N_G low through the vdd ramp.
   * - bp_schmitt ends in the same HV inverter into an LV gate, and its bench does not measure
       the voltage across its LV devices. The coupling above may reach them too. Seen failing in
       simulation at the 3.6 V, -40 C corners.
     - medium
     - Open.
     - ``todo:case:schmitt_lv_stress`` in ``signoff/pending``.

The HV NMOS study and its review
--------------------------------

``doc/hv_nmos_at_core_voltage.rst`` chooses the output NMOS of the improved pad from
``scripts/hv_nmos_study.py`` (``doc/reports/hv_nmos_study.txt``, schematic, before extraction).
Its first round chose 700 um of core-driven NMOS alone. One fresh reviewer had the issue's
requirements and that note, and worked the cases below on the schematic. The study was then run
again and chose 400 um of core-driven NMOS with 100 um of vddio-driven NMOS in parallel,
interlocked with P_G both ways. That second choice has not had a fresh review of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - Finding 13 of "Design review of the architecture": an ideal gate step leaves out about
       5 ns of the falling access time.
     - high
     - The study times the whole falling path from SCK through bp_schmitt, an sg13g2_dfrbp_1
       flop, bp_level_up, bp_level_down, the N_EN delay and the N_G driver chain. With the
       chosen variant it takes at most 7.75 ns at ss_1p08V_3p60V_125C and
       slow_1p08V_3p00V_125C, 50 pF, against the 18 ns that leaves 2 ns under the row.
     - ``doc/reports/hv_nmos_study.txt``; rows spi_tvd_improved_hl once the SPI bench exists.
   * - Finding 14: a parallel vddio-driven NMOS overlaps the output PMOS while the dead-time
       rows on n_g still pass.
     - high
     - An sg13_hv NAND with P_G holds the parallel gate low until P_G is high, and N_D rises
       only once the parallel gate has fallen (through a second bp_level_down). The study takes
       both dead times over each NMOS gate and prints the smaller: tnov_f 0.215 ns
       (ff_1p32V_1p60V_125C) and tnov_r 0.210 ns (ff_1p32V_1p60V_m40C), 10 to 15 ps over the
       row. The vddio charge while both kinds of output transistor conduct is 0.005 pC at
       fast_1p32V_3p60V_m40C, 1.171 pC without the interlock.
     - ``doc/reports/hv_nmos_study.txt``; ``todo:case:parallel_nmos_interlock`` until the
       improved pad's bench prints the same figures after extraction.
   * - Review 1: the falling margin row fails at ss_1p08V_1p60V_m40C. There the standard
       pad's vddio-driven NMOS speeds up in the cold and the core-driven one does not: 9.29 ns
       against 10.12 ns at 30 pF with 700 um (-0.83 ns). The first round had run two of the
       eight 1.6 V corners, both hot.
     - high
     - The study now times both pads at all eight 1.6 V corners and both loads. The core NMOS
       alone needs 900 um (margin_hl 0.12 ns at 30 pF); the chosen variant holds 0.741 ns with
       0.145 pF added to the pad, against 0.290 pF for 900 um.
     - ``doc/reports/hv_nmos_study.txt`` (margin tables); rows spi_margin_hl once the SPI
       bench exists.
   * - Review 2: the N_EN delay was sized on an older bp_level_down and at the wrong corner;
       ff_1p32V_1p60V_125C binds, not ff_1p32V_1p60V_m40C.
     - medium
     - The study copies the leaves once into its run folder and prints their sha256, and sizes
       the N_EN delay over all 14 corners: two inverter pairs for the core NMOS alone, three for
       the chosen variant.
     - ``doc/reports/hv_nmos_study.txt`` (frozen leaves, N_EN sizing).
   * - Review 3: tnov_pd was negative at every corner (-1.56 ns at slow_1p08V_1p60V_125C),
       because N_D rose four gates after the P request while P_D takes 1.5 to 2.6 ns.
     - medium
     - In the chosen variant N_D waits for the parallel gate to fall, through the second
       bp_level_down, and tnov_pd is at least 0.208 ns over all corners. The core NMOS alone
       would need five sg13g2_dlygate4sd3_1 (fs_1p32V_1p60V_m40C binds).
     - ``doc/reports/hv_nmos_study.txt``; row improved_tnov_pd and the no_nd_delay fault with
       the improved pad.
   * - Review 4: the note's numbers disagreed with the report, and its reason for rejecting
       650 um did not hold.
     - medium
     - The note was rewritten from one run of the study, and ``tests/test_hv_nmos_study.py``
       checks that every number in its tables appears in the report.
     - ``tests/test_hv_nmos_study.py``.
