* Kit buffers between the bench's control sources and the core, on their own {vdd} supply
vctl vdd_ctl 0 {vdd}
xbsela0 sela0 sela0_in vdd_ctl 0 sg13g2_buf_1
xbsela1 sela1 sela1_in vdd_ctl 0 sg13g2_buf_1
xbsela2 sela2 sela2_in vdd_ctl 0 sg13g2_buf_1
xbsela3 sela3 sela3_in vdd_ctl 0 sg13g2_buf_1
xbsela4 sela4 sela4_in vdd_ctl 0 sg13g2_buf_1
xbsela5 sela5 sela5_in vdd_ctl 0 sg13g2_buf_1
xbsela6 sela6 sela6_in vdd_ctl 0 sg13g2_buf_1
xbsela7 sela7 sela7_in vdd_ctl 0 sg13g2_buf_1
xbselb0 selb0 selb0_in vdd_ctl 0 sg13g2_buf_1
xbselb1 selb1 selb1_in vdd_ctl 0 sg13g2_buf_1
xbselb2 selb2 selb2_in vdd_ctl 0 sg13g2_buf_1
xbselb3 selb3 selb3_in vdd_ctl 0 sg13g2_buf_1
xbselb4 selb4 selb4_in vdd_ctl 0 sg13g2_buf_1
xbselb5 selb5 selb5_in vdd_ctl 0 sg13g2_buf_1
xbselb6 selb6 selb6_in vdd_ctl 0 sg13g2_buf_1
xbselb7 selb7 selb7_in vdd_ctl 0 sg13g2_buf_1
xbena1 ena1 ena1_in vdd_ctl 0 sg13g2_buf_1
xbena2 ena2 ena2_in vdd_ctl 0 sg13g2_buf_1
xbena3 ena3 ena3_in vdd_ctl 0 sg13g2_buf_1
xbena4 ena4 ena4_in vdd_ctl 0 sg13g2_buf_1
xbena5 ena5 ena5_in vdd_ctl 0 sg13g2_buf_1
xbena6 ena6 ena6_in vdd_ctl 0 sg13g2_buf_1
xbena7 ena7 ena7_in vdd_ctl 0 sg13g2_buf_1
xbena8 ena8 ena8_in vdd_ctl 0 sg13g2_buf_1
xbena9 ena9 ena9_in vdd_ctl 0 sg13g2_buf_1
xbena10 ena10 ena10_in vdd_ctl 0 sg13g2_buf_1
xbena11 ena11 ena11_in vdd_ctl 0 sg13g2_buf_1
xbena12 ena12 ena12_in vdd_ctl 0 sg13g2_buf_1
xbena13 ena13 ena13_in vdd_ctl 0 sg13g2_buf_1
xbena14 ena14 ena14_in vdd_ctl 0 sg13g2_buf_1
xbena15 ena15 ena15_in vdd_ctl 0 sg13g2_buf_1
xbena16 ena16 ena16_in vdd_ctl 0 sg13g2_buf_1
xbena17 ena17 ena17_in vdd_ctl 0 sg13g2_buf_1
xbena18 ena18 ena18_in vdd_ctl 0 sg13g2_buf_1
xbena19 ena19 ena19_in vdd_ctl 0 sg13g2_buf_1
xbena20 ena20 ena20_in vdd_ctl 0 sg13g2_buf_1
xbena21 ena21 ena21_in vdd_ctl 0 sg13g2_buf_1
xbena22 ena22 ena22_in vdd_ctl 0 sg13g2_buf_1
xbena23 ena23 ena23_in vdd_ctl 0 sg13g2_buf_1
xbena24 ena24 ena24_in vdd_ctl 0 sg13g2_buf_1
xbena25 ena25 ena25_in vdd_ctl 0 sg13g2_buf_1
xbena26 ena26 ena26_in vdd_ctl 0 sg13g2_buf_1
xbena27 ena27 ena27_in vdd_ctl 0 sg13g2_buf_1
xbena28 ena28 ena28_in vdd_ctl 0 sg13g2_buf_1
xbena29 ena29 ena29_in vdd_ctl 0 sg13g2_buf_1
xbena30 ena30 ena30_in vdd_ctl 0 sg13g2_buf_1
xbena31 ena31 ena31_in vdd_ctl 0 sg13g2_buf_1
xbenb1 enb1 enb1_in vdd_ctl 0 sg13g2_buf_1
xbenb2 enb2 enb2_in vdd_ctl 0 sg13g2_buf_1
xbenb3 enb3 enb3_in vdd_ctl 0 sg13g2_buf_1
xbenb4 enb4 enb4_in vdd_ctl 0 sg13g2_buf_1
xbenb5 enb5 enb5_in vdd_ctl 0 sg13g2_buf_1
xbenb6 enb6 enb6_in vdd_ctl 0 sg13g2_buf_1
xbenb7 enb7 enb7_in vdd_ctl 0 sg13g2_buf_1
xbenb8 enb8 enb8_in vdd_ctl 0 sg13g2_buf_1
xbenb9 enb9 enb9_in vdd_ctl 0 sg13g2_buf_1
xbenb10 enb10 enb10_in vdd_ctl 0 sg13g2_buf_1
xbenb11 enb11 enb11_in vdd_ctl 0 sg13g2_buf_1
xbenb12 enb12 enb12_in vdd_ctl 0 sg13g2_buf_1
xbenb13 enb13 enb13_in vdd_ctl 0 sg13g2_buf_1
xbenb14 enb14 enb14_in vdd_ctl 0 sg13g2_buf_1
xbenb15 enb15 enb15_in vdd_ctl 0 sg13g2_buf_1
xbenb16 enb16 enb16_in vdd_ctl 0 sg13g2_buf_1
xbenb17 enb17 enb17_in vdd_ctl 0 sg13g2_buf_1
xbenb18 enb18 enb18_in vdd_ctl 0 sg13g2_buf_1
xbenb19 enb19 enb19_in vdd_ctl 0 sg13g2_buf_1
xbenb20 enb20 enb20_in vdd_ctl 0 sg13g2_buf_1
xbenb21 enb21 enb21_in vdd_ctl 0 sg13g2_buf_1
xbenb22 enb22 enb22_in vdd_ctl 0 sg13g2_buf_1
xbenb23 enb23 enb23_in vdd_ctl 0 sg13g2_buf_1
xbenb24 enb24 enb24_in vdd_ctl 0 sg13g2_buf_1
xbenb25 enb25 enb25_in vdd_ctl 0 sg13g2_buf_1
xbenb26 enb26 enb26_in vdd_ctl 0 sg13g2_buf_1
xbenb27 enb27 enb27_in vdd_ctl 0 sg13g2_buf_1
xbenb28 enb28 enb28_in vdd_ctl 0 sg13g2_buf_1
xbenb29 enb29 enb29_in vdd_ctl 0 sg13g2_buf_1
xbenb30 enb30 enb30_in vdd_ctl 0 sg13g2_buf_1
xbenb31 enb31 enb31_in vdd_ctl 0 sg13g2_buf_1
