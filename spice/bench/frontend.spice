* Front end for the phase and frontend benches: fe_supply with a sense source and a DC
* load for pre-runs, both muxes and drivers, the SEL sequence and 31 steering gates
* (outputs out1 to out31, idle flags idle1 to idle31); the deck adds their loads
xfe vdd vdd2 0 vddf vddf fe_supply
vload vddf vddf_load 0
iload vddf 0 0

xmuxa ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sela0 sela1 sela2 sela3 sela4 sela5 sela6 sela7 muxa vddf_load 0 phase_mux
xmuxb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 muxb vddf_load 0 phase_mux
xdrva muxa linea vddf_load 0 phase_driver
xdrvb muxb lineb vddf_load 0 phase_driver

* sector sequence
* Sector s selects PH[s] on A and PH[s+1] on B from t0 + s tsec. SEL changes tlead before
* each sector starts (the deck sets t0, tsec, tlead and tsel).
vsela0 sela0_src 0 pwl(0 {vdd} {t0+1*tsec-tlead} {vdd} {t0+1*tsec-tlead+tsel} 0)
vsela1 sela1_src 0 pwl(0 0 {t0+1*tsec-tlead} 0 {t0+1*tsec-tlead+tsel} {vdd} {t0+2*tsec-tlead} {vdd} {t0+2*tsec-tlead+tsel} 0)
vsela2 sela2_src 0 pwl(0 0 {t0+2*tsec-tlead} 0 {t0+2*tsec-tlead+tsel} {vdd} {t0+3*tsec-tlead} {vdd} {t0+3*tsec-tlead+tsel} 0)
vsela3 sela3_src 0 pwl(0 0 {t0+3*tsec-tlead} 0 {t0+3*tsec-tlead+tsel} {vdd} {t0+4*tsec-tlead} {vdd} {t0+4*tsec-tlead+tsel} 0)
vsela4 sela4_src 0 pwl(0 0 {t0+4*tsec-tlead} 0 {t0+4*tsec-tlead+tsel} {vdd} {t0+5*tsec-tlead} {vdd} {t0+5*tsec-tlead+tsel} 0)
vsela5 sela5_src 0 pwl(0 0 {t0+5*tsec-tlead} 0 {t0+5*tsec-tlead+tsel} {vdd} {t0+6*tsec-tlead} {vdd} {t0+6*tsec-tlead+tsel} 0)
vsela6 sela6_src 0 pwl(0 0 {t0+6*tsec-tlead} 0 {t0+6*tsec-tlead+tsel} {vdd} {t0+7*tsec-tlead} {vdd} {t0+7*tsec-tlead+tsel} 0)
vsela7 sela7_src 0 pwl(0 0 {t0+7*tsec-tlead} 0 {t0+7*tsec-tlead+tsel} {vdd})
vselb0 selb0_src 0 pwl(0 0 {t0+7*tsec-tlead} 0 {t0+7*tsec-tlead+tsel} {vdd})
vselb1 selb1_src 0 pwl(0 {vdd} {t0+1*tsec-tlead} {vdd} {t0+1*tsec-tlead+tsel} 0)
vselb2 selb2_src 0 pwl(0 0 {t0+1*tsec-tlead} 0 {t0+1*tsec-tlead+tsel} {vdd} {t0+2*tsec-tlead} {vdd} {t0+2*tsec-tlead+tsel} 0)
vselb3 selb3_src 0 pwl(0 0 {t0+2*tsec-tlead} 0 {t0+2*tsec-tlead+tsel} {vdd} {t0+3*tsec-tlead} {vdd} {t0+3*tsec-tlead+tsel} 0)
vselb4 selb4_src 0 pwl(0 0 {t0+3*tsec-tlead} 0 {t0+3*tsec-tlead+tsel} {vdd} {t0+4*tsec-tlead} {vdd} {t0+4*tsec-tlead+tsel} 0)
vselb5 selb5_src 0 pwl(0 0 {t0+4*tsec-tlead} 0 {t0+4*tsec-tlead+tsel} {vdd} {t0+5*tsec-tlead} {vdd} {t0+5*tsec-tlead+tsel} 0)
vselb6 selb6_src 0 pwl(0 0 {t0+5*tsec-tlead} 0 {t0+5*tsec-tlead+tsel} {vdd} {t0+6*tsec-tlead} {vdd} {t0+6*tsec-tlead+tsel} 0)
vselb7 selb7_src 0 pwl(0 0 {t0+6*tsec-tlead} 0 {t0+6*tsec-tlead+tsel} {vdd} {t0+7*tsec-tlead} {vdd} {t0+7*tsec-tlead+tsel} 0)
xbsela0 sela0 sela0_src vdd 0 sg13g2_buf_1
xbsela1 sela1 sela1_src vdd 0 sg13g2_buf_1
xbsela2 sela2 sela2_src vdd 0 sg13g2_buf_1
xbsela3 sela3 sela3_src vdd 0 sg13g2_buf_1
xbsela4 sela4 sela4_src vdd 0 sg13g2_buf_1
xbsela5 sela5 sela5_src vdd 0 sg13g2_buf_1
xbsela6 sela6 sela6_src vdd 0 sg13g2_buf_1
xbsela7 sela7 sela7_src vdd 0 sg13g2_buf_1
xbselb0 selb0 selb0_src vdd 0 sg13g2_buf_1
xbselb1 selb1 selb1_src vdd 0 sg13g2_buf_1
xbselb2 selb2 selb2_src vdd 0 sg13g2_buf_1
xbselb3 selb3 selb3_src vdd 0 sg13g2_buf_1
xbselb4 selb4 selb4_src vdd 0 sg13g2_buf_1
xbselb5 selb5 selb5_src vdd 0 sg13g2_buf_1
xbselb6 selb6 selb6_src vdd 0 sg13g2_buf_1
xbselb7 selb7 selb7_src vdd 0 sg13g2_buf_1

* code s?a16b15, cells 1 to 16 on A, 17 to 31 on B
ven_on en_on 0 {vdd}
ven_off en_off 0 0
xbena1 ena1 en_on vdd 0 sg13g2_buf_1
xbenb1 enb1 en_off vdd 0 sg13g2_buf_1
xbena2 ena2 en_on vdd 0 sg13g2_buf_1
xbenb2 enb2 en_off vdd 0 sg13g2_buf_1
xbena3 ena3 en_on vdd 0 sg13g2_buf_1
xbenb3 enb3 en_off vdd 0 sg13g2_buf_1
xbena4 ena4 en_on vdd 0 sg13g2_buf_1
xbenb4 enb4 en_off vdd 0 sg13g2_buf_1
xbena5 ena5 en_on vdd 0 sg13g2_buf_1
xbenb5 enb5 en_off vdd 0 sg13g2_buf_1
xbena6 ena6 en_on vdd 0 sg13g2_buf_1
xbenb6 enb6 en_off vdd 0 sg13g2_buf_1
xbena7 ena7 en_on vdd 0 sg13g2_buf_1
xbenb7 enb7 en_off vdd 0 sg13g2_buf_1
xbena8 ena8 en_on vdd 0 sg13g2_buf_1
xbenb8 enb8 en_off vdd 0 sg13g2_buf_1
xbena9 ena9 en_on vdd 0 sg13g2_buf_1
xbenb9 enb9 en_off vdd 0 sg13g2_buf_1
xbena10 ena10 en_on vdd 0 sg13g2_buf_1
xbenb10 enb10 en_off vdd 0 sg13g2_buf_1
xbena11 ena11 en_on vdd 0 sg13g2_buf_1
xbenb11 enb11 en_off vdd 0 sg13g2_buf_1
xbena12 ena12 en_on vdd 0 sg13g2_buf_1
xbenb12 enb12 en_off vdd 0 sg13g2_buf_1
xbena13 ena13 en_on vdd 0 sg13g2_buf_1
xbenb13 enb13 en_off vdd 0 sg13g2_buf_1
xbena14 ena14 en_on vdd 0 sg13g2_buf_1
xbenb14 enb14 en_off vdd 0 sg13g2_buf_1
xbena15 ena15 en_on vdd 0 sg13g2_buf_1
xbenb15 enb15 en_off vdd 0 sg13g2_buf_1
xbena16 ena16 en_on vdd 0 sg13g2_buf_1
xbenb16 enb16 en_off vdd 0 sg13g2_buf_1
xbena17 ena17 en_off vdd 0 sg13g2_buf_1
xbenb17 enb17 en_on vdd 0 sg13g2_buf_1
xbena18 ena18 en_off vdd 0 sg13g2_buf_1
xbenb18 enb18 en_on vdd 0 sg13g2_buf_1
xbena19 ena19 en_off vdd 0 sg13g2_buf_1
xbenb19 enb19 en_on vdd 0 sg13g2_buf_1
xbena20 ena20 en_off vdd 0 sg13g2_buf_1
xbenb20 enb20 en_on vdd 0 sg13g2_buf_1
xbena21 ena21 en_off vdd 0 sg13g2_buf_1
xbenb21 enb21 en_on vdd 0 sg13g2_buf_1
xbena22 ena22 en_off vdd 0 sg13g2_buf_1
xbenb22 enb22 en_on vdd 0 sg13g2_buf_1
xbena23 ena23 en_off vdd 0 sg13g2_buf_1
xbenb23 enb23 en_on vdd 0 sg13g2_buf_1
xbena24 ena24 en_off vdd 0 sg13g2_buf_1
xbenb24 enb24 en_on vdd 0 sg13g2_buf_1
xbena25 ena25 en_off vdd 0 sg13g2_buf_1
xbenb25 enb25 en_on vdd 0 sg13g2_buf_1
xbena26 ena26 en_off vdd 0 sg13g2_buf_1
xbenb26 enb26 en_on vdd 0 sg13g2_buf_1
xbena27 ena27 en_off vdd 0 sg13g2_buf_1
xbenb27 enb27 en_on vdd 0 sg13g2_buf_1
xbena28 ena28 en_off vdd 0 sg13g2_buf_1
xbenb28 enb28 en_on vdd 0 sg13g2_buf_1
xbena29 ena29 en_off vdd 0 sg13g2_buf_1
xbenb29 enb29 en_on vdd 0 sg13g2_buf_1
xbena30 ena30 en_off vdd 0 sg13g2_buf_1
xbenb30 enb30 en_on vdd 0 sg13g2_buf_1
xbena31 ena31 en_off vdd 0 sg13g2_buf_1
xbenb31 enb31 en_on vdd 0 sg13g2_buf_1

* steering gates
xsteer1 linea lineb ena1 enb1 out1 idle1 vddf_load vdd 0 steer
xsteer2 linea lineb ena2 enb2 out2 idle2 vddf_load vdd 0 steer
xsteer3 linea lineb ena3 enb3 out3 idle3 vddf_load vdd 0 steer
xsteer4 linea lineb ena4 enb4 out4 idle4 vddf_load vdd 0 steer
xsteer5 linea lineb ena5 enb5 out5 idle5 vddf_load vdd 0 steer
xsteer6 linea lineb ena6 enb6 out6 idle6 vddf_load vdd 0 steer
xsteer7 linea lineb ena7 enb7 out7 idle7 vddf_load vdd 0 steer
xsteer8 linea lineb ena8 enb8 out8 idle8 vddf_load vdd 0 steer
xsteer9 linea lineb ena9 enb9 out9 idle9 vddf_load vdd 0 steer
xsteer10 linea lineb ena10 enb10 out10 idle10 vddf_load vdd 0 steer
xsteer11 linea lineb ena11 enb11 out11 idle11 vddf_load vdd 0 steer
xsteer12 linea lineb ena12 enb12 out12 idle12 vddf_load vdd 0 steer
xsteer13 linea lineb ena13 enb13 out13 idle13 vddf_load vdd 0 steer
xsteer14 linea lineb ena14 enb14 out14 idle14 vddf_load vdd 0 steer
xsteer15 linea lineb ena15 enb15 out15 idle15 vddf_load vdd 0 steer
xsteer16 linea lineb ena16 enb16 out16 idle16 vddf_load vdd 0 steer
xsteer17 linea lineb ena17 enb17 out17 idle17 vddf_load vdd 0 steer
xsteer18 linea lineb ena18 enb18 out18 idle18 vddf_load vdd 0 steer
xsteer19 linea lineb ena19 enb19 out19 idle19 vddf_load vdd 0 steer
xsteer20 linea lineb ena20 enb20 out20 idle20 vddf_load vdd 0 steer
xsteer21 linea lineb ena21 enb21 out21 idle21 vddf_load vdd 0 steer
xsteer22 linea lineb ena22 enb22 out22 idle22 vddf_load vdd 0 steer
xsteer23 linea lineb ena23 enb23 out23 idle23 vddf_load vdd 0 steer
xsteer24 linea lineb ena24 enb24 out24 idle24 vddf_load vdd 0 steer
xsteer25 linea lineb ena25 enb25 out25 idle25 vddf_load vdd 0 steer
xsteer26 linea lineb ena26 enb26 out26 idle26 vddf_load vdd 0 steer
xsteer27 linea lineb ena27 enb27 out27 idle27 vddf_load vdd 0 steer
xsteer28 linea lineb ena28 enb28 out28 idle28 vddf_load vdd 0 steer
xsteer29 linea lineb ena29 enb29 out29 idle29 vddf_load vdd 0 steer
xsteer30 linea lineb ena30 enb30 out30 idle30 vddf_load vdd 0 steer
xsteer31 linea lineb ena31 enb31 out31 idle31 vddf_load vdd 0 steer
