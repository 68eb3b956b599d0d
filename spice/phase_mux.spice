* 8:1 phase mux, NAND tree with six gates on every path, VDDF domain
.subckt phase_mux PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 OUT VDDF VSS

* Every NAND2 of the OR tree has two series stacks with the inputs swapped, so both pins see
* the same delay. PMOS and inverter devices on the phase path are each drawn as four parallel
* devices, because the kit draws one length mismatch per device whatever its width, and that
* term dominates the path mismatch.

* The gating NANDs keep the select NMOS at the bottom of both stacks instead. With a select
* NMOS on the gated node, every falling phase edge kicked the held select line 0.3 V above VDD
* at fast (gate stress on the select NMOS). The select PMOS only holds the gated node of a
* deselected path, so it is one 6.5 um device, whose overlap still kicks the line by about
* 80 mV at fast.

* A deselected gated node still moves a little on its own phase edges, and it is the other
* input of the first OR gate. The first level therefore pairs phases 180 degrees apart (0 with
* 4, 1 with 5), so that every path sees its partner's edges at the same offset. Paired with
* its neighbour, each path saw them 45 degrees early or late, and even and odd sectors
* alternated by about 2 degrees of phase and 3 points of duty at slow.

* phase gating
xmsel0pa1 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1 $ 17.5 um in four devices centres the duty at slow, -40 C with the select devices at the bottom
xmsel0pa2 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel0pa3 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel0pa4 gated0 PH0 VDDF VDDF sg13_lv_pmos w=4.375u l=0.13u ng=1
xmsel0pb gated0 SEL0 VDDF VDDF sg13_lv_pmos w=6.5u l=0.13u ng=1 $ holds a deselected gated node only, see above
xmsel0na1 gated0 PH0 sel0_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 $ area for mismatch, PH sees about 30 fF per mux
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
xmor04pa1 pair04 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1 $ 13 um in four devices
xmor04pa2 pair04 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor04pa3 pair04 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor04pa4 pair04 gated0 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor04pb1 pair04 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor04pb2 pair04 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor04pb3 pair04 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor04pb4 pair04 gated4 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor04na1 pair04 gated0 or04_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 $ as the gating level, fanout one
xmor04nb1 or04_s1 gated4 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor04nb2 pair04 gated4 or04_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor04na2 or04_s2 gated0 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv04p1 pairb04 pair04 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1 $ 9 um in four devices
xminv04p2 pairb04 pair04 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv04p3 pairb04 pair04 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv04p4 pairb04 pair04 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv04n1 pairb04 pair04 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 $ 4.5 um in four devices, fanout one
xminv04n2 pairb04 pair04 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv04n3 pairb04 pair04 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv04n4 pairb04 pair04 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor15pa1 pair15 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15pa2 pair15 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15pa3 pair15 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15pa4 pair15 gated1 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15pb1 pair15 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15pb2 pair15 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15pb3 pair15 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15pb4 pair15 gated5 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor15na1 pair15 gated1 or15_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor15nb1 or15_s1 gated5 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor15nb2 pair15 gated5 or15_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor15na2 or15_s2 gated1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv15p1 pairb15 pair15 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv15p2 pairb15 pair15 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv15p3 pairb15 pair15 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv15p4 pairb15 pair15 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv15n1 pairb15 pair15 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv15n2 pairb15 pair15 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv15n3 pairb15 pair15 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv15n4 pairb15 pair15 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor26pa1 pair26 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26pa2 pair26 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26pa3 pair26 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26pa4 pair26 gated2 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26pb1 pair26 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26pb2 pair26 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26pb3 pair26 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26pb4 pair26 gated6 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor26na1 pair26 gated2 or26_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor26nb1 or26_s1 gated6 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor26nb2 pair26 gated6 or26_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor26na2 or26_s2 gated2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv26p1 pairb26 pair26 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv26p2 pairb26 pair26 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv26p3 pairb26 pair26 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv26p4 pairb26 pair26 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv26n1 pairb26 pair26 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv26n2 pairb26 pair26 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv26n3 pairb26 pair26 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv26n4 pairb26 pair26 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor37pa1 pair37 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37pa2 pair37 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37pa3 pair37 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37pa4 pair37 gated3 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37pb1 pair37 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37pb2 pair37 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37pb3 pair37 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37pb4 pair37 gated7 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor37na1 pair37 gated3 or37_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor37nb1 or37_s1 gated7 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor37nb2 pair37 gated7 or37_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor37na2 or37_s2 gated3 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv37p1 pairb37 pair37 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv37p2 pairb37 pair37 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv37p3 pairb37 pair37 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv37p4 pairb37 pair37 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv37n1 pairb37 pair37 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv37n2 pairb37 pair37 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv37n3 pairb37 pair37 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv37n4 pairb37 pair37 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

* second OR level
xmor0415pa1 quad0415 pairb04 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415pa2 quad0415 pairb04 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415pa3 quad0415 pairb04 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415pa4 quad0415 pairb04 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415pb1 quad0415 pairb15 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415pb2 quad0415 pairb15 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415pb3 quad0415 pairb15 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415pb4 quad0415 pairb15 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0415na1 quad0415 pairb04 or0415_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0415nb1 or0415_s1 pairb15 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0415nb2 quad0415 pairb15 or0415_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0415na2 or0415_s2 pairb04 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv0415p1 quadb0415 quad0415 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0415p2 quadb0415 quad0415 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0415p3 quadb0415 quad0415 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0415p4 quadb0415 quad0415 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv0415n1 quadb0415 quad0415 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv0415n2 quadb0415 quad0415 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv0415n3 quadb0415 quad0415 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv0415n4 quadb0415 quad0415 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

xmor2637pa1 quad2637 pairb26 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637pa2 quad2637 pairb26 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637pa3 quad2637 pairb26 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637pa4 quad2637 pairb26 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637pb1 quad2637 pairb37 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637pb2 quad2637 pairb37 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637pb3 quad2637 pairb37 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637pb4 quad2637 pairb37 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor2637na1 quad2637 pairb26 or2637_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor2637nb1 or2637_s1 pairb37 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor2637nb2 quad2637 pairb37 or2637_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor2637na2 or2637_s2 pairb26 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xminv2637p1 quadb2637 quad2637 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv2637p2 quadb2637 quad2637 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv2637p3 quadb2637 quad2637 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv2637p4 quadb2637 quad2637 VDDF VDDF sg13_lv_pmos w=2.25u l=0.13u ng=1
xminv2637n1 quadb2637 quad2637 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv2637n2 quadb2637 quad2637 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv2637n3 quadb2637 quad2637 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1
xminv2637n4 quadb2637 quad2637 VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1

* output OR
xmor0to7pa1 OUT quadb0415 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pa2 OUT quadb0415 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pa3 OUT quadb0415 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pa4 OUT quadb0415 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb1 OUT quadb2637 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb2 OUT quadb2637 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb3 OUT quadb2637 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7pb4 OUT quadb2637 VDDF VDDF sg13_lv_pmos w=3.25u l=0.13u ng=1
xmor0to7na1 OUT quadb0415 or0to7_s1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1 $ drives the first phase_driver stage
xmor0to7nb1 or0to7_s1 quadb2637 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0to7nb2 OUT quadb2637 or0to7_s2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=1
xmor0to7na2 or0to7_s2 quadb0415 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=1

.ends phase_mux
