* Stress probe test cells with an instance one node short
.subckt stress_inner a b c vss
xm1 a b c vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt stress_short a b vss
xinner a b vss stress_inner
.ends
