* Stress probe test cells, three levels with remapped ports

* The gate reaches the device through a kit resistor, so the device gate is an inner
* node. The NMOS sits in an isolated p-well.
.subckt stress_leaf gate drain source well nwell vss
xr1 gate gi vss rppd w=0.5u l=1u
xm1 drain gi source well sg13_lv_nmos w=1u l=0.13u
xiso well nwell vss isolbox w=3u l=3u
.ends

* Gate tied to bulk, so g-b is never probed
.subckt stress_pair a b c d e vss
xleaf b a c d e vss stress_leaf
xm2 c e vss e sg13_lv_pmos w=1u l=0.13u
.ends

.subckt stress_top p1 p2 p3 p4 p5 p6 p7 p8 vss
xleft p1 p2 p3 p4 p5 vss stress_pair
xright p6 p7 p3 p8 p5 vss stress_pair
xm3 p1 p3 vss vss sg13_lv_nmos w=1u l=0.13u
xcap p1 vss cap_cmim w=5u l=5u
xwire p2 vss cparasitic c=10f
.ends
