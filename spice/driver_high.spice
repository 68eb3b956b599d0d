* High-side gate driver, one inverter into Mp1, VDD..VDD2
.subckt driver_high IN GP VDD VDD2 VSS

* The level shifter now ends in two buffer stages, so a single stage here keeps the high path
* as deep as the low chain. NMOS sit in the isolated p-well on VDD.
xmp1 GP IN VDD2 VDD2 sg13_lv_pmos w=29u l=0.13u ng=7 $ turns Mp1 off, about 250 fF of gate and Miller
xmn1 GP IN VDD VDD sg13_lv_nmos w=11u l=0.13u ng=3 $ turn-on; 13 um overlapped Mn1 at fast, 9.5 um starved slow

* isolated p-well
xiso VDD VDD2 VSS isolbox w=12u l=12u

.ends driver_high
