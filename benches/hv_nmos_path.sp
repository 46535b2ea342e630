* SPI read path of the improved pad, SCK to the pad on a rising and a falling output

vvss vss 0 0
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* SCK falls at 5 ns and loads Q = 1 (pad rises), rises at 25 ns and falls again at 55 ns with
* D low (pad falls). The reset pulse gives the flop a known state in the operating point.
vsck sck 0 pwl(0 {vddio} 5n {vddio} 6n 0 25n 0 26n {vddio} 55n {vddio} 56n 0)
vd d 0 pwl(0 {vdd} 35n {vdd} 35.1n 0)
vreset reset_b 0 pwl(0 0 2n 0 2.1n {vdd})

* input and flop, shifting on the falling edge
xin sck sck_core vddio vdd vss bp_schmitt
xclk clk sck_core vdd vss sg13g2_inv_1
xflop c2p c2p_n clk d reset_b vdd vss sg13g2_dfrbp_1

* P request with c2p_en high, and its shifter
xand_p a_p c2p vdd vdd vss sg13g2_and2_1
xls_p a_p vss p_d p_d_n vddio vdd vss bp_level_up

* N_D rises after the delay gates (appended, a_p to nd_delayed) and falls with the P request.
* In the parallel variant it also waits for the parallel gate to be low (il_core high).
*SOLO xand_nd n_d_pre a_p nd_delayed vdd vss sg13g2_and2_1
*PAR xand_nd n_d_pre a_p nd_delayed il_core vdd vss sg13g2_and3_1
xbuf_nd n_d n_d_pre vdd vss sg13g2_buf_4

* P-gate stage and output PMOS, with vpmos in the PMOS source for the crowbar current
XP_PG p_g p_d vddio vddio sg13_hv_pmos w=60u l=0.45u ng=12 m=1
XN_PG p_g n_d vss vss sg13_hv_nmos w=40u l=0.45u ng=8 m=1
vpmos vddio p_source 0
XP_OUT pad p_g p_source vddio sg13_hv_pmos w=396u l=0.6u ng=36 m=1

* N_EN is P_D shifted down and delayed by inverter pairs (appended, pd_core to n_en)
xdown p_d pd_core vddio vdd vss bp_level_down

* N request: high once c2p is low, the pad enabled (en_n on vss) and N_EN low
xnor_n ng_pre c2p vss n_en vdd vss sg13g2_nor3_1

* vdd detector's hold on N_G (det low), primary diodes and the load. The output NMOS devices
* (appended) have their sources on n_source, so vnmos carries their current.
XN_HOLD n_g vss vss vss sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XN_ESD pad vss vss vss sg13_hv_nmos w=35u l=0.6u ng=4 m=1
XP_ESD pad vddio vddio vddio sg13_hv_pmos w=176u l=0.6u ng=16 m=1
vnmos n_source vss 0
cload pad vss {cload}

* Crowbar current: what the PMOS passes while an NMOS also conducts. Its integral is the vddio
* charge that goes straight to vss.
bcross crowbar 0 v=min(max(i(vpmos), 0), max(i(vnmos), 0))

* parallel vddio-driven NMOS: the N request shifted up, a NAND with P_G that holds the gate low
* until P_G is high, and an inverter to n_g2. il is shifted down for N_D. The script appends
* the NAND, the inverter and XN_PAR with their widths.
*PAR xnor_io a_n c2p vss vdd vss sg13g2_nor2_1
*PAR xls_n a_n vss n_io n_io_n vddio vdd vss bp_level_up
*PAR xdown_par il il_core vddio vdd vss bp_level_down

* noopiter, because the operating point ended in NaN at slow_1p08V_3p00V_125C with 500 um
* without it. The nodeset picks the Schmitt latch's state for SCK high.
.nodeset v(xin.n1)=0 v(xin.n2)={vddio}
.param cload=50p
.option method=gear noopiter

* scripts/hv_nmos_study.py appends the leaves, the delays, the N_G driver chain, the output
* NMOS and the control block
