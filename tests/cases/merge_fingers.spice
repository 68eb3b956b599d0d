* Extracted fingers: three of one PMOS (the middle one turned round), one NMOS alone
.subckt merge_case a b y vdd vss
X0 vdd a y vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=6u w=10u l=0.13u
X1 y a vdd vdd sg13_lv_pmos ad=1p pd=2u as=3p ps=6u w=10u l=0.13u
X2 vdd a y vdd sg13_lv_pmos ad=2p pd=4u as=3p ps=6u w=10u l=0.13u
X3 y b vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=5u
+ l=0.13u
C0 y vss 2.5f
.ends
