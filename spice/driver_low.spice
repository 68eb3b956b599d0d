* Low-side gate driver, seven tapered inverters into Mn1
.subckt driver_low IN GN VDD VSS

* delay and taper
* Seven short-channel stages match the level shifter and high driver in depth, so the two
* paths track over the corners. Long-channel delay stages lost 190 ps pulses at slow, -40 C.
xmp1 n1 IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ same gate area as the old 0.3 um stage, so the steering gate sees the same load
xmn1 n1 IN VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
xmp2 n2 n1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 n2 n1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmp3 n3 n2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmn3 n3 n2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmp4 n4 n3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xmn4 n4 n3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmp5 n5 n4 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmn5 n5 n4 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmp6 n6 n5 VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
xmn6 n6 n5 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2

* output
xmp7 GN n6 VDD VDD sg13_lv_pmos w=18u l=0.13u ng=5 $ turn-on, kept under the NMOS so that Mn1 turns on late (28 um overlapped Mp1 at tt and fast)
xmn7 GN n6 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=6 $ turn-off, early enough to clear Mp1 turning on at slow (Mn1 gate about 60 fF with wire)

.ends driver_low
