* Phase line driver, four tapered inverters into the 31-cell line, VDDF domain
.subckt phase_driver IN OUT VDDF VSS

* taper about 3.3 a stage
xm1p n1 IN VDDF VDDF sg13_lv_pmos w=3u l=0.13u ng=1 $ 6 fF load on the mux output
xm1n n1 IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ half the PMOS, equal edges
xm2p n2 n1 VDDF VDDF sg13_lv_pmos w=10u l=0.13u ng=2 $ taper 3.3
xm2n n2 n1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 $ taper 3.3
xm3p n3 n2 VDDF VDDF sg13_lv_pmos w=32u l=0.13u ng=8 $ taper 3.3
xm3n n3 n2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ taper 3.3
xm4p OUT n3 VDDF VDDF sg13_lv_pmos w=100u l=0.13u ng=20 $ about 30 ps edges into 1 pF
xm4n OUT n3 VSS VSS sg13_lv_nmos w=50u l=0.13u ng=10 $ about 30 ps edges into 1 pF

* line wire
* The driver feeds the middle of the line, so each half is about 300 um and its RC skew to
* the end cell stays near 3 ps. The wire is lumped here and the cells add their own inputs.
xwire OUT VSS cparasitic c=700f

.ends phase_driver
