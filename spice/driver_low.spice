* Low-side gate driver, five tapered inverters into Mn1
.subckt driver_low IN GN VDD VSS

* delay stages
* The level shifter and high chain take about 100 ps more than a plain taper, so the first
* two stages are slow copies that line Mn1 up with Mp1 and leave 20 to 30 ps of dead time.
xmp1 n1 IN VDD VDD sg13_lv_pmos w=1.3u l=0.3u ng=1 $ 2.5 fF input, light load on the steering gate
xmn1 n1 IN VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1
xmp2 n2 n1 VDD VDD sg13_lv_pmos w=1.3u l=0.3u ng=1
xmn2 n2 n1 VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1

* taper, fanout about 4
xmp3 n3 n2 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
xmn3 n3 n2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmp4 n4 n3 VDD VDD sg13_lv_pmos w=5u l=0.13u ng=2
xmn4 n4 n3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
xmp5 GN n4 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ slightly weak pull-up, Mn1 turns on as Mp1 goes off
xmn5 GN n4 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4 $ Mn1 gate is about 60 fF with wire

.ends driver_low
