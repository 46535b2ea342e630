* made-up diode library for the comparison's tests: dpantenna's area diode lacks its area factor
.MODEL darea D (is=1e-19 cj0=1e-15 m=0.3 vj=0.7)
.MODEL dperim D (is=1e-21 cj=2e-17 m=0.02 vj=0.6)
.MODEL dparea D (is=1e-19 cj=8e-16 m=0.3 vj=0.66)

.subckt dantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p DEV_P=(l+w)/0.5u
D1 1 2 darea area=DEV_A
D2 1 2 dperim area=DEV_P
.ends dantenna

.subckt dpantenna 1 2
.params l=780n w=780n DEV_A=(l*w)/1p
D1 1 2 dparea
.ends dpantenna
