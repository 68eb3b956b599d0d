* Steering gate loads: the level shifter's input stage and the low driver's first stage,
* each with the gates of the stage behind it as MOS capacitors, and cwire of metal 2 (about
* 20 um inside the cell, 3 fF). The rest of the cell does not move the steering gate's edges.
.subckt next_stages IN VDD VSS
xmpi ib IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmni ib IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmpa VDD ib VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
xmna VSS ib VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xmp1 n1 IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmn1 n1 IN VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1
xmp2 VDD n1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmn2 VSS n1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xwire IN VSS cparasitic c={cwire}
.ends next_stages
