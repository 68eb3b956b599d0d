Pawcap front end: 31 loaded cells at sector 0, duty and level-shifter swing
.param vdd=1.2 vdd2=2.4 fc=2.4g

.include ../spice/bench/phases.spice
.include ../spice/fe_supply.spice
.include ../spice/phase_mux.spice
.include ../spice/phase_driver.spice
.include ../spice/steer.spice
.include ../spice/level_shifter.spice
.include ../spice/driver_low.spice

* supplies
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}

.include ../spice/bench/loaded.spice
.ic v(vddf)={vddf_loaded} v(xfe.gate)={gate_loaded}

* sector 0 held: SEL never changes within the run
.param t0=0 tsec=1u tlead={0.7*tper} tsel=30p
.include ../spice/bench/frontend.spice

* steering gate loads, each a level shifter and a low driver
xls1 out1 idle1 outh1 vdd vdd2 0 level_shifter
xlow1 out1 gn1 vdd 0 driver_low
xls2 out2 idle2 outh2 vdd vdd2 0 level_shifter
xlow2 out2 gn2 vdd 0 driver_low
xls3 out3 idle3 outh3 vdd vdd2 0 level_shifter
xlow3 out3 gn3 vdd 0 driver_low
xls4 out4 idle4 outh4 vdd vdd2 0 level_shifter
xlow4 out4 gn4 vdd 0 driver_low
xls5 out5 idle5 outh5 vdd vdd2 0 level_shifter
xlow5 out5 gn5 vdd 0 driver_low
xls6 out6 idle6 outh6 vdd vdd2 0 level_shifter
xlow6 out6 gn6 vdd 0 driver_low
xls7 out7 idle7 outh7 vdd vdd2 0 level_shifter
xlow7 out7 gn7 vdd 0 driver_low
xls8 out8 idle8 outh8 vdd vdd2 0 level_shifter
xlow8 out8 gn8 vdd 0 driver_low
xls9 out9 idle9 outh9 vdd vdd2 0 level_shifter
xlow9 out9 gn9 vdd 0 driver_low
xls10 out10 idle10 outh10 vdd vdd2 0 level_shifter
xlow10 out10 gn10 vdd 0 driver_low
xls11 out11 idle11 outh11 vdd vdd2 0 level_shifter
xlow11 out11 gn11 vdd 0 driver_low
xls12 out12 idle12 outh12 vdd vdd2 0 level_shifter
xlow12 out12 gn12 vdd 0 driver_low
xls13 out13 idle13 outh13 vdd vdd2 0 level_shifter
xlow13 out13 gn13 vdd 0 driver_low
xls14 out14 idle14 outh14 vdd vdd2 0 level_shifter
xlow14 out14 gn14 vdd 0 driver_low
xls15 out15 idle15 outh15 vdd vdd2 0 level_shifter
xlow15 out15 gn15 vdd 0 driver_low
xls16 out16 idle16 outh16 vdd vdd2 0 level_shifter
xlow16 out16 gn16 vdd 0 driver_low
xls17 out17 idle17 outh17 vdd vdd2 0 level_shifter
xlow17 out17 gn17 vdd 0 driver_low
xls18 out18 idle18 outh18 vdd vdd2 0 level_shifter
xlow18 out18 gn18 vdd 0 driver_low
xls19 out19 idle19 outh19 vdd vdd2 0 level_shifter
xlow19 out19 gn19 vdd 0 driver_low
xls20 out20 idle20 outh20 vdd vdd2 0 level_shifter
xlow20 out20 gn20 vdd 0 driver_low
xls21 out21 idle21 outh21 vdd vdd2 0 level_shifter
xlow21 out21 gn21 vdd 0 driver_low
xls22 out22 idle22 outh22 vdd vdd2 0 level_shifter
xlow22 out22 gn22 vdd 0 driver_low
xls23 out23 idle23 outh23 vdd vdd2 0 level_shifter
xlow23 out23 gn23 vdd 0 driver_low
xls24 out24 idle24 outh24 vdd vdd2 0 level_shifter
xlow24 out24 gn24 vdd 0 driver_low
xls25 out25 idle25 outh25 vdd vdd2 0 level_shifter
xlow25 out25 gn25 vdd 0 driver_low
xls26 out26 idle26 outh26 vdd vdd2 0 level_shifter
xlow26 out26 gn26 vdd 0 driver_low
xls27 out27 idle27 outh27 vdd vdd2 0 level_shifter
xlow27 out27 gn27 vdd 0 driver_low
xls28 out28 idle28 outh28 vdd vdd2 0 level_shifter
xlow28 out28 gn28 vdd 0 driver_low
xls29 out29 idle29 outh29 vdd vdd2 0 level_shifter
xlow29 out29 gn29 vdd 0 driver_low
xls30 out30 idle30 outh30 vdd vdd2 0 level_shifter
xlow30 out30 gn30 vdd 0 driver_low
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

.save v(out16) v(out31) v(outh16) v(outh31) v(vddf)

.control
tran 1p 3n 0 10p

* last two periods
let high_a = v(out16) gt v(vddf)/2
let high_b = v(out31) gt v(vddf)/2
meas tran duty_a avg high_a from=2.1667n to=3n
meas tran duty_b avg high_b from=2.1667n to=3n
meas tran outh_a_min min v(outh16) from=2.1667n to=3n
meas tran outh_a_max max v(outh16) from=2.1667n to=3n
meas tran outh_b_min min v(outh31) from=2.1667n to=3n
meas tran outh_b_max max v(outh31) from=2.1667n to=3n
meas tran vddf_v avg v(vddf) from=2.1667n to=3n
let duty_a_pct = 100*duty_a
let duty_b_pct = 100*duty_b
let outh_swing_v = min(outh_a_max - outh_a_min, outh_b_max - outh_b_min)
print duty_a_pct duty_b_pct outh_swing_v vddf_v
rusage time
.endc

.end
