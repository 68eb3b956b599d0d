* 8:1 phase mux, NAND tree with six gates on every path, VDDF domain
.subckt phase_mux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 OUT VDDF VSS

* Every NAND2 of the OR tree has two series stacks with the inputs swapped, so both pins see
* the same delay. PMOS and inverter devices on the phase path are each drawn as four parallel
* devices, because the kit draws one length mismatch per device whatever its width, and that
* term dominates the path mismatch.

* The gating NANDs keep the select NMOS at the bottom of both stacks instead. With a select
* NMOS on the gated node, every falling phase edge kicked the held select line 0.3 V above VDD
* at fast (gate stress on the select NMOS). The select PMOS only holds the gated node of a
* deselected path, so it is one 6.5 um device. Its overlap still kicks the line by about 80 mV
* at fast. At 3 um the duty at slow differed by 5 points between sectors 0 and 1, because the
* deselected gated node is the other input of the first OR gate.

* phase gating
xmsel0pa1 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1 $ 17.5 um in four devices centres the duty at slow, -40 C with the select devices at the bottom
xmsel0pa2 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel0pa3 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel0pa4 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel0pb gated0 SEL0 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1 $ holds a deselected gated node only, see above
xmsel0na1 gated0 PH0 sel0_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 $ area for mismatch, PH sees about 25 fF per mux
xmsel0nb1 sel0_s1 SEL0 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel0na2 gated0 PH0 sel0_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel0nb2 sel0_s2 SEL0 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

xmsel1pa1 gated1 PH1 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel1pa2 gated1 PH1 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel1pa3 gated1 PH1 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel1pa4 gated1 PH1 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel1pb gated1 SEL1 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1
xmsel1na1 gated1 PH1 sel1_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel1nb1 sel1_s1 SEL1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel1na2 gated1 PH1 sel1_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel1nb2 sel1_s2 SEL1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

xmsel2pa1 gated2 PH2 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel2pa2 gated2 PH2 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel2pa3 gated2 PH2 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel2pa4 gated2 PH2 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel2pb gated2 SEL2 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1
xmsel2na1 gated2 PH2 sel2_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel2nb1 sel2_s1 SEL2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel2na2 gated2 PH2 sel2_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel2nb2 sel2_s2 SEL2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

xmsel3pa1 gated3 PH3 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel3pa2 gated3 PH3 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel3pa3 gated3 PH3 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel3pa4 gated3 PH3 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel3pb gated3 SEL3 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1
xmsel3na1 gated3 PH3 sel3_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel3nb1 sel3_s1 SEL3 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel3na2 gated3 PH3 sel3_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel3nb2 sel3_s2 SEL3 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

xmsel4pa1 gated4 PH4 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel4pa2 gated4 PH4 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel4pa3 gated4 PH4 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel4pa4 gated4 PH4 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel4pb gated4 SEL4 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1
xmsel4na1 gated4 PH4 sel4_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel4nb1 sel4_s1 SEL4 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel4na2 gated4 PH4 sel4_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel4nb2 sel4_s2 SEL4 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

xmsel5pa1 gated5 PH5 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel5pa2 gated5 PH5 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel5pa3 gated5 PH5 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel5pa4 gated5 PH5 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel5pb gated5 SEL5 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1
xmsel5na1 gated5 PH5 sel5_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel5nb1 sel5_s1 SEL5 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel5na2 gated5 PH5 sel5_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel5nb2 sel5_s2 SEL5 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

xmsel6pa1 gated6 PH6 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel6pa2 gated6 PH6 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel6pa3 gated6 PH6 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel6pa4 gated6 PH6 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel6pb gated6 SEL6 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1
xmsel6na1 gated6 PH6 sel6_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel6nb1 sel6_s1 SEL6 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel6na2 gated6 PH6 sel6_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel6nb2 sel6_s2 SEL6 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

xmsel7pa1 gated7 PH7 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel7pa2 gated7 PH7 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel7pa3 gated7 PH7 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel7pa4 gated7 PH7 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel7pb gated7 SEL7 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1
xmsel7na1 gated7 PH7 sel7_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel7nb1 sel7_s1 SEL7 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel7na2 gated7 PH7 sel7_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmsel7nb2 sel7_s2 SEL7 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

* first OR level
xmor01pa1 pair01 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1 $ as the gating level
xmor01pa2 pair01 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor01pa3 pair01 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor01pa4 pair01 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor01pb1 pair01 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor01pb2 pair01 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor01pb3 pair01 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor01pb4 pair01 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor01na1 pair01 gated0 or01_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 $ as the gating level, fanout one
xmor01nb1 or01_s1 gated1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor01nb2 pair01 gated1 or01_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor01na2 or01_s2 gated0 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv01p1 pairb01 pair01 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1 $ 9 um in four devices
xminv01p2 pairb01 pair01 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv01p3 pairb01 pair01 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv01p4 pairb01 pair01 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv01n1 pairb01 pair01 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 $ 4.5 um in four devices, fanout one
xminv01n2 pairb01 pair01 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv01n3 pairb01 pair01 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv01n4 pairb01 pair01 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor23pa1 pair23 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23pa2 pair23 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23pa3 pair23 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23pa4 pair23 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23pb1 pair23 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23pb2 pair23 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23pb3 pair23 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23pb4 pair23 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor23na1 pair23 gated2 or23_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor23nb1 or23_s1 gated3 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor23nb2 pair23 gated3 or23_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor23na2 or23_s2 gated2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv23p1 pairb23 pair23 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv23p2 pairb23 pair23 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv23p3 pairb23 pair23 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv23p4 pairb23 pair23 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv23n1 pairb23 pair23 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv23n2 pairb23 pair23 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv23n3 pairb23 pair23 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv23n4 pairb23 pair23 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor45pa1 pair45 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45pa2 pair45 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45pa3 pair45 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45pa4 pair45 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45pb1 pair45 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45pb2 pair45 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45pb3 pair45 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45pb4 pair45 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor45na1 pair45 gated4 or45_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor45nb1 or45_s1 gated5 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor45nb2 pair45 gated5 or45_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor45na2 or45_s2 gated4 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv45p1 pairb45 pair45 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv45p2 pairb45 pair45 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv45p3 pairb45 pair45 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv45p4 pairb45 pair45 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv45n1 pairb45 pair45 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv45n2 pairb45 pair45 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv45n3 pairb45 pair45 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv45n4 pairb45 pair45 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor67pa1 pair67 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67pa2 pair67 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67pa3 pair67 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67pa4 pair67 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67pb1 pair67 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67pb2 pair67 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67pb3 pair67 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67pb4 pair67 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor67na1 pair67 gated6 or67_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor67nb1 or67_s1 gated7 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor67nb2 pair67 gated7 or67_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor67na2 or67_s2 gated6 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv67p1 pairb67 pair67 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv67p2 pairb67 pair67 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv67p3 pairb67 pair67 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv67p4 pairb67 pair67 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv67n1 pairb67 pair67 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv67n2 pairb67 pair67 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv67n3 pairb67 pair67 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv67n4 pairb67 pair67 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

* second OR level
xmor0123pa1 quad0123 pairb01 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123pa2 quad0123 pairb01 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123pa3 quad0123 pairb01 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123pa4 quad0123 pairb01 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123pb1 quad0123 pairb23 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123pb2 quad0123 pairb23 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123pb3 quad0123 pairb23 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123pb4 quad0123 pairb23 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0123na1 quad0123 pairb01 or0123_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0123nb1 or0123_s1 pairb23 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0123nb2 quad0123 pairb23 or0123_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0123na2 or0123_s2 pairb01 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv0123p1 quadb0123 quad0123 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0123p2 quadb0123 quad0123 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0123p3 quadb0123 quad0123 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0123p4 quadb0123 quad0123 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0123n1 quadb0123 quad0123 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv0123n2 quadb0123 quad0123 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv0123n3 quadb0123 quad0123 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv0123n4 quadb0123 quad0123 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor4567pa1 quad4567 pairb45 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567pa2 quad4567 pairb45 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567pa3 quad4567 pairb45 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567pa4 quad4567 pairb45 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567pb1 quad4567 pairb67 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567pb2 quad4567 pairb67 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567pb3 quad4567 pairb67 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567pb4 quad4567 pairb67 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor4567na1 quad4567 pairb45 or4567_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor4567nb1 or4567_s1 pairb67 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor4567nb2 quad4567 pairb67 or4567_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor4567na2 or4567_s2 pairb45 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv4567p1 quadb4567 quad4567 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv4567p2 quadb4567 quad4567 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv4567p3 quadb4567 quad4567 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv4567p4 quadb4567 quad4567 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv4567n1 quadb4567 quad4567 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv4567n2 quadb4567 quad4567 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv4567n3 quadb4567 quad4567 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv4567n4 quadb4567 quad4567 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

* output OR
xmor0to7pa1 OUT quadb0123 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pa2 OUT quadb0123 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pa3 OUT quadb0123 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pa4 OUT quadb0123 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb1 OUT quadb4567 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb2 OUT quadb4567 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb3 OUT quadb4567 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb4 OUT quadb4567 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7na1 OUT quadb0123 or0to7_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 $ drives the first phase_driver stage
xmor0to7nb1 or0to7_s1 quadb4567 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0to7nb2 OUT quadb4567 or0to7_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0to7na2 or0to7_s2 quadb0123 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

.ends phase_mux
