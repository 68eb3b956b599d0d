* Front-end supply: VDDF held at VDD2/2 by an NMOS follower, an error amplifier and a sink
.subckt fe_supply VDD VDD2 VSS VDDF SENSE

* reference
* Equal resistors and equal capacitors, so REF stays at VDD2/2 through a ramp as well.
xrreft VDD2 ref VSS rhigh w=0.5u l=74u b=0 $ 200 kohm, 6 uA
xrrefb ref VSS VSS rhigh w=0.5u l=74u b=0
xcreft VDD2 ref cap_cmim w=26u l=26u $ 1 pF
xcrefb ref VSS cap_cmim w=26u l=26u

* cascode bias
* The cascode gates sat on VDD and let its ripple into the gate drive. They now sit on their
* own VDD2/2 divider, which carries no signal current, so REF stays clean.
xrcasct VDD2 cascode VSS rhigh w=0.5u l=74u b=0 $ 200 kohm
xrcascb cascode VSS VSS rhigh w=0.5u l=74u b=0
xccasct VDD2 cascode cap_cmim w=26u l=26u $ 1 pF
xccascb cascode VSS cap_cmim w=26u l=26u

* amplifier bias
xmbias nbias nbias VDD2 VDD2 sg13_lv_pmos w=2u l=1u ng=1
xrbias nbias VSS VSS rppd w=0.5u l=336u b=0 $ 10 uA at tt, rppd like xrgate so that the gate swing tracks it
xmtail tail nbias VDD2 VDD2 sg13_lv_pmos w=5u l=1u ng=1 $ 25 uA

* input pair
* The pair sits near the bottom of the high domain (inputs at VDD2/2), so its loads go to
* VSS, where the reference side keeps its headroom however far VDDF rises.
xmref loada ref tail VDD2 sg13_lv_pmos w=40u l=0.5u ng=4 $ weak inversion, for the steering at no load
xmsense loadb SENSE tail VDD2 sg13_lv_pmos w=40u l=0.5u ng=4
xmloada loada loada VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xmloadb loadb loadb VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* gate drive
* The sense side pushes 34 times its current into the gate and the reference side pulls
* 4 times its own. The net current flows through the gate resistor to VDDF and sets the
* follower's Vgs, and the gate pole (2.25 kohm with about 0.3 pF) sits well above the loop's
* unity gain at full load.
* At slow the pair steers most of its tail to the sense side at full load, and the error
* that takes grows with the thermal voltage (VDDF at 1.043 V at -40 C and 1.030 V at 85 C
* with rppd alone, where the slow front end's duty reaches 55%). A quarter of the resistor
* is silicided poly, whose resistance rises with temperature, so VDDF at slow stays near
* 1.048 V at both ends.
xmcopy copy loadb VSS VSS sg13_lv_nmos w=16u l=1u ng=4
xmcasc mirror cascode copy VSS sg13_lv_nmos w=16u l=0.2u ng=4 $ cascode, keeps the copy under 1.9 V
xmmirror mirror mirror VDD2 VDD2 sg13_lv_pmos w=5u l=0.3u ng=1
xmdrive gate mirror VDD2 VDD2 sg13_lv_pmos w=42u l=0.3u ng=7
xmpull pullc loada VSS VSS sg13_lv_nmos w=16u l=1u ng=4 $ cancels the drive's leakage at fast, no load
xmpullc gate cascode pullc VSS sg13_lv_nmos w=16u l=0.2u ng=4
xrgate gate gmid VSS rppd w=1u l=6.5u b=0 $ 1.73 kohm
xrgatet gmid VDDF VSS rsil w=1u l=75u b=0 $ 0.52 kohm

* follower
* 100 um carries 22 mA at slow with the gate 0.2 V under VDD2. Its p-well stays on VDD,
* which sits within 0.1 V of VDDF, and is the one path left from VDD to VDDF (about 2% at
* 20 MHz, full load). With the well on VDDF, or on a VDD2/2 divider with or without a clamp
* diode to the substrate, 2 to 3 of 135 operating points over corners, supplies and loads
* settled with VDDF at 0.5 to 1.0 V. With the well on VDD none did.
xmfol VDD2 gate VDDF VDD sg13_lv_nmos w=100u l=0.2u ng=10
xisofol VDD VDD2 VSS isolbox w=40u l=40u

* sink
* A PMOS from VDDF to VSS copies a PMOS diode whose source sits about 40 mV above VDD2/2,
* so it draws tens of uA at the target and mA some 100 mV above it.
xrsinkt VDD2 high VSS rhigh w=0.5u l=34u b=0 $ 92 kohm
xrsinkb high VSS VSS rhigh w=0.5u l=38u b=0 $ 103 kohm
xmsref high sinkg sinkg high sg13_lv_pmos w=1u l=0.2u ng=1
xrsref sinkg VSS VSS rhigh w=0.5u l=600u b=0 $ 1.6 Mohm, 0.5 uA
xmsink VSS sinkg VDDF VDDF sg13_lv_pmos w=100u l=0.2u ng=10

* decoupling
* PMOS in inversion leaks a tenth of what an NMOS of the same area leaks at fast, 85 C
* (34 against 340 uA per nF at 1.32 V). The decap sets the full-load loop's dominant pole,
* and the loop's unity gain peaks with ff transistors, wcs resistors, 1.32 V and -40 C:
* 2 nF leaves 41 deg of margin there and 2.3 nF 46 deg. More would buy margin at a cost
* elsewhere: 2.6 nF (50 deg) raised the whole-circuit function error at tt from 1.24 to
* 1.45 LSB, where 2.3 nF reads 1.34 (cause not traced), and each nF charges after power-up
* (start-up bench's static current at fast 0.82, 0.86 and 0.91 mA with 2, 2.3 and 2.6 nF,
* limit 1 mA).
xmdec VDDF VSS VDDF VDDF sg13_lv_pmos w=40u l=2u ng=4 m=2300 $ 2.3 nF

.ends fe_supply
