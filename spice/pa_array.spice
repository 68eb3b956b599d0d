* Output array: 31 cascoded inverters on a shared capacitor top plate, plus one dummy slot

* unit slice
* Widths give 46 ohm a slice (1.5 ohm for the array) at tt. Cascode gates sit at VDD, so no
* device sees more than one VDD while the switch node swings VSS..VDD2.
.subckt pa_slice GN GP TOP VDD VDD2 VSS
xmn1 nmid GN VSS VSS sg13_lv_nmos w=50u l=0.13u ng=5 $ half of the 46 ohm slice, with Mn2; 10 um fingers as drawn
xmn2 out VDD nmid VSS sg13_lv_nmos w=50u l=0.13u ng=5 $ cascode, same width so the stack splits the drop evenly
xmp2 out VDD pmid VDD2 sg13_lv_pmos w=130u l=0.13u ng=13 $ cascode, 2.6 times the NMOS for equal pull-up
xmp1 pmid GP VDD2 VDD2 sg13_lv_pmos w=130u l=0.13u ng=13
xcu TOP out cap_cmim w=11.55u l=11.55u $ 200 fF unit, 6.2 pF for the array against 8 ohm
xmcg VSS VDD VSS VSS sg13_lv_nmos w=120u l=1u ng=6 $ cascode gate decoupling, 1 pF beside the gates; 1 um keeps its RC near 3 ps
xkn nmid GN VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 $ keeper, nmid at VDD while the cell is held high
* xkp sits in an isolated p-well (nBuLay under an n-ring on VDD2). Its well diodes are left out
* because Magic extracts no isolbox, so LVS and the extracted netlist could not carry one.
xkp pmid GP VDD VDD sg13_lv_nmos w=6u l=0.13u ng=2 $ keeper, pmid at VDD while the cell is held low; at 1 um it lost to the next edge
.ends pa_slice

.subckt pa_array
+ GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 GN16 GN17 GN18 GN19 GN20 GN21 GN22 GN23 GN24 GN25 GN26 GN27 GN28 GN29 GN30 GN31
+ GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GP16 GP17 GP18 GP19 GP20 GP21 GP22 GP23 GP24 GP25 GP26 GP27 GP28 GP29 GP30 GP31
+ TOP VDD VDD2 VSS

* slices
xs1 GN1 GP1 TOP VDD VDD2 VSS pa_slice
xs2 GN2 GP2 TOP VDD VDD2 VSS pa_slice
xs3 GN3 GP3 TOP VDD VDD2 VSS pa_slice
xs4 GN4 GP4 TOP VDD VDD2 VSS pa_slice
xs5 GN5 GP5 TOP VDD VDD2 VSS pa_slice
xs6 GN6 GP6 TOP VDD VDD2 VSS pa_slice
xs7 GN7 GP7 TOP VDD VDD2 VSS pa_slice
xs8 GN8 GP8 TOP VDD VDD2 VSS pa_slice
xs9 GN9 GP9 TOP VDD VDD2 VSS pa_slice
xs10 GN10 GP10 TOP VDD VDD2 VSS pa_slice
xs11 GN11 GP11 TOP VDD VDD2 VSS pa_slice
xs12 GN12 GP12 TOP VDD VDD2 VSS pa_slice
xs13 GN13 GP13 TOP VDD VDD2 VSS pa_slice
xs14 GN14 GP14 TOP VDD VDD2 VSS pa_slice
xs15 GN15 GP15 TOP VDD VDD2 VSS pa_slice
xs16 GN16 GP16 TOP VDD VDD2 VSS pa_slice
xs17 GN17 GP17 TOP VDD VDD2 VSS pa_slice
xs18 GN18 GP18 TOP VDD VDD2 VSS pa_slice
xs19 GN19 GP19 TOP VDD VDD2 VSS pa_slice
xs20 GN20 GP20 TOP VDD VDD2 VSS pa_slice
xs21 GN21 GP21 TOP VDD VDD2 VSS pa_slice
xs22 GN22 GP22 TOP VDD VDD2 VSS pa_slice
xs23 GN23 GP23 TOP VDD VDD2 VSS pa_slice
xs24 GN24 GP24 TOP VDD VDD2 VSS pa_slice
xs25 GN25 GP25 TOP VDD VDD2 VSS pa_slice
xs26 GN26 GP26 TOP VDD VDD2 VSS pa_slice
xs27 GN27 GP27 TOP VDD VDD2 VSS pa_slice
xs28 GN28 GP28 TOP VDD VDD2 VSS pa_slice
xs29 GN29 GP29 TOP VDD VDD2 VSS pa_slice
xs30 GN30 GP30 TOP VDD VDD2 VSS pa_slice
xs31 GN31 GP31 TOP VDD VDD2 VSS pa_slice

* dummy slot
* Drawn like a slice for regular edges; held off, its capacitor shorted to VSS.
xdmn1 dnmid VSS VSS VSS sg13_lv_nmos w=50u l=0.13u ng=5
xdmn2 dout VDD dnmid VSS sg13_lv_nmos w=50u l=0.13u ng=5
xdmp2 dout VDD dpmid VDD2 sg13_lv_pmos w=130u l=0.13u ng=13
xdmp1 dpmid VDD2 VDD2 VDD2 sg13_lv_pmos w=130u l=0.13u ng=13
xdcu VSS dout cap_cmim w=11.55u l=11.55u
xdmcg VSS VDD VSS VSS sg13_lv_nmos w=120u l=1u ng=6

.ends pa_array
