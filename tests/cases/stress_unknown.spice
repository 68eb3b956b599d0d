* Stress probe test cell with a subcircuit that is defined nowhere
.subckt stress_unknown a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xgate a b vss nand2_mystery
.ends
