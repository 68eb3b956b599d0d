* Phase line driver, four tapered inverters into the 31-cell line, VDDF domain
.subckt phase_driver IN OUT VDDF VSS

xm1p n1 IN VDDF VDDF sg13_lv_pmos w=6u l=0.13u ng=2 $ about 10 fF on the mux output
xm1n n1 IN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 $ half the PMOS for equal edges
xm2p n2 n1 VDDF VDDF sg13_lv_pmos w=20u l=0.13u ng=4 $ taper 3.3
xm2n n2 n1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ taper 3.3
xm3p n3 n2 VDDF VDDF sg13_lv_pmos w=64u l=0.13u ng=16 $ taper 3.3
xm3n n3 n2 VSS VSS sg13_lv_nmos w=32u l=0.13u ng=8 $ taper 3.3
xm4p OUT n3 VDDF VDDF sg13_lv_pmos w=260u l=0.13u ng=52 $ 2.6 times the NMOS, keeps the line near 50% duty at slow
xm4n OUT n3 VSS VSS sg13_lv_nmos w=100u l=0.13u ng=20 $ line plus cell inputs is about 1.5 pF, full swing at slow

* line wire
* The driver feeds the middle of the line, so each half is about 300 um long and the end
* cell trails the middle one by about 3 ps. The wire is lumped here and the cells add their inputs.
xwire OUT VSS cparasitic c=700f

.ends phase_driver
