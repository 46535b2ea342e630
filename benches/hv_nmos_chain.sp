* N_G driver chain alone, from an ideal rising edge into a capacitor equal to the NMOS gate

vvss vss 0 0
vvdd vdd 0 {vdd}
vin ng_pre 0 pwl(0 0 1n 0 1.1n {vdd})
cgate n_g vss {cgate}
.option method=gear

* scripts/hv_nmos_study.py appends the chain's inverters, cgate and the control block
