* Front end for the phase and frontend benches: fe_supply with a sense source and a DC
* load for pre-runs, both muxes and drivers, the SEL sequence and 31 steering gates, each
* loaded with its level shifter and low driver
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

* cells, each steering gate loaded with its level shifter and low driver
xsteer1 linea lineb ena1 enb1 out1 idle1 vddf_load vdd 0 steer
xls1 out1 idle1 outh1 vdd vdd2 0 level_shifter
xlow1 out1 gn1 vdd 0 driver_low
xsteer2 linea lineb ena2 enb2 out2 idle2 vddf_load vdd 0 steer
xls2 out2 idle2 outh2 vdd vdd2 0 level_shifter
xlow2 out2 gn2 vdd 0 driver_low
xsteer3 linea lineb ena3 enb3 out3 idle3 vddf_load vdd 0 steer
xls3 out3 idle3 outh3 vdd vdd2 0 level_shifter
xlow3 out3 gn3 vdd 0 driver_low
xsteer4 linea lineb ena4 enb4 out4 idle4 vddf_load vdd 0 steer
xls4 out4 idle4 outh4 vdd vdd2 0 level_shifter
xlow4 out4 gn4 vdd 0 driver_low
xsteer5 linea lineb ena5 enb5 out5 idle5 vddf_load vdd 0 steer
xls5 out5 idle5 outh5 vdd vdd2 0 level_shifter
xlow5 out5 gn5 vdd 0 driver_low
xsteer6 linea lineb ena6 enb6 out6 idle6 vddf_load vdd 0 steer
xls6 out6 idle6 outh6 vdd vdd2 0 level_shifter
xlow6 out6 gn6 vdd 0 driver_low
xsteer7 linea lineb ena7 enb7 out7 idle7 vddf_load vdd 0 steer
xls7 out7 idle7 outh7 vdd vdd2 0 level_shifter
xlow7 out7 gn7 vdd 0 driver_low
xsteer8 linea lineb ena8 enb8 out8 idle8 vddf_load vdd 0 steer
xls8 out8 idle8 outh8 vdd vdd2 0 level_shifter
xlow8 out8 gn8 vdd 0 driver_low
xsteer9 linea lineb ena9 enb9 out9 idle9 vddf_load vdd 0 steer
xls9 out9 idle9 outh9 vdd vdd2 0 level_shifter
xlow9 out9 gn9 vdd 0 driver_low
xsteer10 linea lineb ena10 enb10 out10 idle10 vddf_load vdd 0 steer
xls10 out10 idle10 outh10 vdd vdd2 0 level_shifter
xlow10 out10 gn10 vdd 0 driver_low
xsteer11 linea lineb ena11 enb11 out11 idle11 vddf_load vdd 0 steer
xls11 out11 idle11 outh11 vdd vdd2 0 level_shifter
xlow11 out11 gn11 vdd 0 driver_low
xsteer12 linea lineb ena12 enb12 out12 idle12 vddf_load vdd 0 steer
xls12 out12 idle12 outh12 vdd vdd2 0 level_shifter
xlow12 out12 gn12 vdd 0 driver_low
xsteer13 linea lineb ena13 enb13 out13 idle13 vddf_load vdd 0 steer
xls13 out13 idle13 outh13 vdd vdd2 0 level_shifter
xlow13 out13 gn13 vdd 0 driver_low
xsteer14 linea lineb ena14 enb14 out14 idle14 vddf_load vdd 0 steer
xls14 out14 idle14 outh14 vdd vdd2 0 level_shifter
xlow14 out14 gn14 vdd 0 driver_low
xsteer15 linea lineb ena15 enb15 out15 idle15 vddf_load vdd 0 steer
xls15 out15 idle15 outh15 vdd vdd2 0 level_shifter
xlow15 out15 gn15 vdd 0 driver_low
xsteer16 linea lineb ena16 enb16 out16 idle16 vddf_load vdd 0 steer
xls16 out16 idle16 outh16 vdd vdd2 0 level_shifter
xlow16 out16 gn16 vdd 0 driver_low
xsteer17 linea lineb ena17 enb17 out17 idle17 vddf_load vdd 0 steer
xls17 out17 idle17 outh17 vdd vdd2 0 level_shifter
xlow17 out17 gn17 vdd 0 driver_low
xsteer18 linea lineb ena18 enb18 out18 idle18 vddf_load vdd 0 steer
xls18 out18 idle18 outh18 vdd vdd2 0 level_shifter
xlow18 out18 gn18 vdd 0 driver_low
xsteer19 linea lineb ena19 enb19 out19 idle19 vddf_load vdd 0 steer
xls19 out19 idle19 outh19 vdd vdd2 0 level_shifter
xlow19 out19 gn19 vdd 0 driver_low
xsteer20 linea lineb ena20 enb20 out20 idle20 vddf_load vdd 0 steer
xls20 out20 idle20 outh20 vdd vdd2 0 level_shifter
xlow20 out20 gn20 vdd 0 driver_low
xsteer21 linea lineb ena21 enb21 out21 idle21 vddf_load vdd 0 steer
xls21 out21 idle21 outh21 vdd vdd2 0 level_shifter
xlow21 out21 gn21 vdd 0 driver_low
xsteer22 linea lineb ena22 enb22 out22 idle22 vddf_load vdd 0 steer
xls22 out22 idle22 outh22 vdd vdd2 0 level_shifter
xlow22 out22 gn22 vdd 0 driver_low
xsteer23 linea lineb ena23 enb23 out23 idle23 vddf_load vdd 0 steer
xls23 out23 idle23 outh23 vdd vdd2 0 level_shifter
xlow23 out23 gn23 vdd 0 driver_low
xsteer24 linea lineb ena24 enb24 out24 idle24 vddf_load vdd 0 steer
xls24 out24 idle24 outh24 vdd vdd2 0 level_shifter
xlow24 out24 gn24 vdd 0 driver_low
xsteer25 linea lineb ena25 enb25 out25 idle25 vddf_load vdd 0 steer
xls25 out25 idle25 outh25 vdd vdd2 0 level_shifter
xlow25 out25 gn25 vdd 0 driver_low
xsteer26 linea lineb ena26 enb26 out26 idle26 vddf_load vdd 0 steer
xls26 out26 idle26 outh26 vdd vdd2 0 level_shifter
xlow26 out26 gn26 vdd 0 driver_low
xsteer27 linea lineb ena27 enb27 out27 idle27 vddf_load vdd 0 steer
xls27 out27 idle27 outh27 vdd vdd2 0 level_shifter
xlow27 out27 gn27 vdd 0 driver_low
xsteer28 linea lineb ena28 enb28 out28 idle28 vddf_load vdd 0 steer
xls28 out28 idle28 outh28 vdd vdd2 0 level_shifter
xlow28 out28 gn28 vdd 0 driver_low
xsteer29 linea lineb ena29 enb29 out29 idle29 vddf_load vdd 0 steer
xls29 out29 idle29 outh29 vdd vdd2 0 level_shifter
xlow29 out29 gn29 vdd 0 driver_low
xsteer30 linea lineb ena30 enb30 out30 idle30 vddf_load vdd 0 steer
xls30 out30 idle30 outh30 vdd vdd2 0 level_shifter
xlow30 out30 gn30 vdd 0 driver_low
xsteer31 linea lineb ena31 enb31 out31 idle31 vddf_load vdd 0 steer
xls31 out31 idle31 outh31 vdd vdd2 0 level_shifter
xlow31 out31 gn31 vdd 0 driver_low

* level-shifter latches
* Each latch starts in the state that a low input leaves, with the idle preset off. Left free,
* a near-symmetric latch in some mismatch samples stops the operating point. The transient's
* operating point needs the .ic lines and the plain op of the phase pre-run the .nodeset lines.
.ic v(xls1.x)={vdd2} v(xls1.xb)={vdd} v(xls1.p)={vdd2} v(xls1.pb)={vdd}
.nodeset v(xls1.x)={vdd2} v(xls1.xb)={vdd} v(xls1.p)={vdd2} v(xls1.pb)={vdd}
.ic v(xls2.x)={vdd2} v(xls2.xb)={vdd} v(xls2.p)={vdd2} v(xls2.pb)={vdd}
.nodeset v(xls2.x)={vdd2} v(xls2.xb)={vdd} v(xls2.p)={vdd2} v(xls2.pb)={vdd}
.ic v(xls3.x)={vdd2} v(xls3.xb)={vdd} v(xls3.p)={vdd2} v(xls3.pb)={vdd}
.nodeset v(xls3.x)={vdd2} v(xls3.xb)={vdd} v(xls3.p)={vdd2} v(xls3.pb)={vdd}
.ic v(xls4.x)={vdd2} v(xls4.xb)={vdd} v(xls4.p)={vdd2} v(xls4.pb)={vdd}
.nodeset v(xls4.x)={vdd2} v(xls4.xb)={vdd} v(xls4.p)={vdd2} v(xls4.pb)={vdd}
.ic v(xls5.x)={vdd2} v(xls5.xb)={vdd} v(xls5.p)={vdd2} v(xls5.pb)={vdd}
.nodeset v(xls5.x)={vdd2} v(xls5.xb)={vdd} v(xls5.p)={vdd2} v(xls5.pb)={vdd}
.ic v(xls6.x)={vdd2} v(xls6.xb)={vdd} v(xls6.p)={vdd2} v(xls6.pb)={vdd}
.nodeset v(xls6.x)={vdd2} v(xls6.xb)={vdd} v(xls6.p)={vdd2} v(xls6.pb)={vdd}
.ic v(xls7.x)={vdd2} v(xls7.xb)={vdd} v(xls7.p)={vdd2} v(xls7.pb)={vdd}
.nodeset v(xls7.x)={vdd2} v(xls7.xb)={vdd} v(xls7.p)={vdd2} v(xls7.pb)={vdd}
.ic v(xls8.x)={vdd2} v(xls8.xb)={vdd} v(xls8.p)={vdd2} v(xls8.pb)={vdd}
.nodeset v(xls8.x)={vdd2} v(xls8.xb)={vdd} v(xls8.p)={vdd2} v(xls8.pb)={vdd}
.ic v(xls9.x)={vdd2} v(xls9.xb)={vdd} v(xls9.p)={vdd2} v(xls9.pb)={vdd}
.nodeset v(xls9.x)={vdd2} v(xls9.xb)={vdd} v(xls9.p)={vdd2} v(xls9.pb)={vdd}
.ic v(xls10.x)={vdd2} v(xls10.xb)={vdd} v(xls10.p)={vdd2} v(xls10.pb)={vdd}
.nodeset v(xls10.x)={vdd2} v(xls10.xb)={vdd} v(xls10.p)={vdd2} v(xls10.pb)={vdd}
.ic v(xls11.x)={vdd2} v(xls11.xb)={vdd} v(xls11.p)={vdd2} v(xls11.pb)={vdd}
.nodeset v(xls11.x)={vdd2} v(xls11.xb)={vdd} v(xls11.p)={vdd2} v(xls11.pb)={vdd}
.ic v(xls12.x)={vdd2} v(xls12.xb)={vdd} v(xls12.p)={vdd2} v(xls12.pb)={vdd}
.nodeset v(xls12.x)={vdd2} v(xls12.xb)={vdd} v(xls12.p)={vdd2} v(xls12.pb)={vdd}
.ic v(xls13.x)={vdd2} v(xls13.xb)={vdd} v(xls13.p)={vdd2} v(xls13.pb)={vdd}
.nodeset v(xls13.x)={vdd2} v(xls13.xb)={vdd} v(xls13.p)={vdd2} v(xls13.pb)={vdd}
.ic v(xls14.x)={vdd2} v(xls14.xb)={vdd} v(xls14.p)={vdd2} v(xls14.pb)={vdd}
.nodeset v(xls14.x)={vdd2} v(xls14.xb)={vdd} v(xls14.p)={vdd2} v(xls14.pb)={vdd}
.ic v(xls15.x)={vdd2} v(xls15.xb)={vdd} v(xls15.p)={vdd2} v(xls15.pb)={vdd}
.nodeset v(xls15.x)={vdd2} v(xls15.xb)={vdd} v(xls15.p)={vdd2} v(xls15.pb)={vdd}
.ic v(xls16.x)={vdd2} v(xls16.xb)={vdd} v(xls16.p)={vdd2} v(xls16.pb)={vdd}
.nodeset v(xls16.x)={vdd2} v(xls16.xb)={vdd} v(xls16.p)={vdd2} v(xls16.pb)={vdd}
.ic v(xls17.x)={vdd2} v(xls17.xb)={vdd} v(xls17.p)={vdd2} v(xls17.pb)={vdd}
.nodeset v(xls17.x)={vdd2} v(xls17.xb)={vdd} v(xls17.p)={vdd2} v(xls17.pb)={vdd}
.ic v(xls18.x)={vdd2} v(xls18.xb)={vdd} v(xls18.p)={vdd2} v(xls18.pb)={vdd}
.nodeset v(xls18.x)={vdd2} v(xls18.xb)={vdd} v(xls18.p)={vdd2} v(xls18.pb)={vdd}
.ic v(xls19.x)={vdd2} v(xls19.xb)={vdd} v(xls19.p)={vdd2} v(xls19.pb)={vdd}
.nodeset v(xls19.x)={vdd2} v(xls19.xb)={vdd} v(xls19.p)={vdd2} v(xls19.pb)={vdd}
.ic v(xls20.x)={vdd2} v(xls20.xb)={vdd} v(xls20.p)={vdd2} v(xls20.pb)={vdd}
.nodeset v(xls20.x)={vdd2} v(xls20.xb)={vdd} v(xls20.p)={vdd2} v(xls20.pb)={vdd}
.ic v(xls21.x)={vdd2} v(xls21.xb)={vdd} v(xls21.p)={vdd2} v(xls21.pb)={vdd}
.nodeset v(xls21.x)={vdd2} v(xls21.xb)={vdd} v(xls21.p)={vdd2} v(xls21.pb)={vdd}
.ic v(xls22.x)={vdd2} v(xls22.xb)={vdd} v(xls22.p)={vdd2} v(xls22.pb)={vdd}
.nodeset v(xls22.x)={vdd2} v(xls22.xb)={vdd} v(xls22.p)={vdd2} v(xls22.pb)={vdd}
.ic v(xls23.x)={vdd2} v(xls23.xb)={vdd} v(xls23.p)={vdd2} v(xls23.pb)={vdd}
.nodeset v(xls23.x)={vdd2} v(xls23.xb)={vdd} v(xls23.p)={vdd2} v(xls23.pb)={vdd}
.ic v(xls24.x)={vdd2} v(xls24.xb)={vdd} v(xls24.p)={vdd2} v(xls24.pb)={vdd}
.nodeset v(xls24.x)={vdd2} v(xls24.xb)={vdd} v(xls24.p)={vdd2} v(xls24.pb)={vdd}
.ic v(xls25.x)={vdd2} v(xls25.xb)={vdd} v(xls25.p)={vdd2} v(xls25.pb)={vdd}
.nodeset v(xls25.x)={vdd2} v(xls25.xb)={vdd} v(xls25.p)={vdd2} v(xls25.pb)={vdd}
.ic v(xls26.x)={vdd2} v(xls26.xb)={vdd} v(xls26.p)={vdd2} v(xls26.pb)={vdd}
.nodeset v(xls26.x)={vdd2} v(xls26.xb)={vdd} v(xls26.p)={vdd2} v(xls26.pb)={vdd}
.ic v(xls27.x)={vdd2} v(xls27.xb)={vdd} v(xls27.p)={vdd2} v(xls27.pb)={vdd}
.nodeset v(xls27.x)={vdd2} v(xls27.xb)={vdd} v(xls27.p)={vdd2} v(xls27.pb)={vdd}
.ic v(xls28.x)={vdd2} v(xls28.xb)={vdd} v(xls28.p)={vdd2} v(xls28.pb)={vdd}
.nodeset v(xls28.x)={vdd2} v(xls28.xb)={vdd} v(xls28.p)={vdd2} v(xls28.pb)={vdd}
.ic v(xls29.x)={vdd2} v(xls29.xb)={vdd} v(xls29.p)={vdd2} v(xls29.pb)={vdd}
.nodeset v(xls29.x)={vdd2} v(xls29.xb)={vdd} v(xls29.p)={vdd2} v(xls29.pb)={vdd}
.ic v(xls30.x)={vdd2} v(xls30.xb)={vdd} v(xls30.p)={vdd2} v(xls30.pb)={vdd}
.nodeset v(xls30.x)={vdd2} v(xls30.xb)={vdd} v(xls30.p)={vdd2} v(xls30.pb)={vdd}
.ic v(xls31.x)={vdd2} v(xls31.xb)={vdd} v(xls31.p)={vdd2} v(xls31.pb)={vdd}
.nodeset v(xls31.x)={vdd2} v(xls31.xb)={vdd} v(xls31.p)={vdd2} v(xls31.pb)={vdd}
