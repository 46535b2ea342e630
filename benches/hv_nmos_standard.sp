* SPI read path of the standard pad, SCK to the pad on a rising and a falling output

vvss vss 0 0
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* the same SCK, D and reset as benches/hv_nmos_path.sp
vsck sck 0 pwl(0 {vddio} 5n {vddio} 6n 0 25n 0 26n {vddio} 55n {vddio} 56n 0)
vd d 0 pwl(0 {vdd} 35n {vdd} 35.1n 0)
vreset reset_b 0 pwl(0 0 2n 0 2.1n {vdd})

xin sck sck_core vddio vdd vss bp_schmitt
xclk clk sck_core vdd vss sg13g2_inv_1
xflop c2p c2p_n clk d reset_b vdd vss sg13g2_dfrbp_1
xpad c2p vdd pad vddio vdd vss bp_pad_out_standard
cload pad vss {cload}

.nodeset v(xin.n1)=0 v(xin.n2)={vddio}
.param cload=50p
.option method=gear noopiter

* scripts/hv_nmos_study.py appends the cells and the control block
