* The core as every whole-circuit bench connects it
xcore vdd_core vdd2_core 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7
+ ena1 ena2 ena3 ena4 ena5 ena6 ena7 ena8 ena9 ena10 ena11 ena12 ena13 ena14 ena15 ena16 ena17 ena18 ena19 ena20 ena21 ena22 ena23 ena24 ena25 ena26 ena27 ena28 ena29 ena30 ena31
+ enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31
+ top pawcap
