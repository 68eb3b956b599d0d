* High-side gate driver, two tapered inverters into Mp1, VDD..VDD2
.subckt driver_high IN GP VDD VDD2 VSS

* NMOS sit in the isolated p-well on VDD
xmp1 n1 IN VDD2 VDD2 sg13_lv_pmos w=4u l=0.13u ng=1 $ skewed, GP falls 15 to 25 ps after GN for dead time
xmn1 n1 IN VDD VDD sg13_lv_nmos w=8u l=0.13u ng=2 $ fast GP rise turns Mp1 off early
xmp2 GP n1 VDD2 VDD2 sg13_lv_pmos w=30u l=0.13u ng=10 $ Mp1 gate is about 160 fF with wire, turned off hard
xmn2 GP n1 VDD VDD sg13_lv_nmos w=14u l=0.13u ng=4

* isolated p-well
xiso VDD VDD2 VSS isolbox w=12u l=12u

.ends driver_high
