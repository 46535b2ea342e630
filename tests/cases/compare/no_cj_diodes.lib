* made-up diode library for the comparison's tests: darea gives no junction capacitance
.MODEL darea D (is=1e-19 m=0.3 vj=0.7)

.subckt dantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p
D1 1 2 darea area=DEV_A
.ends dantenna
