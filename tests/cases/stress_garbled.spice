* Stress probe test cell that is never closed
.subckt stress_open a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
