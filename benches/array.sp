Pawcap array bench: the output array with its level shifters and gate drivers at one code
.param vdd=1.2 vdd2=2.4 fc=2.4g
.param na=31 nb=0

.param tper={1/fc} tedge=40p twidth={tper/2-tedge} ta=100p tb={ta+tper/8}

.include ../spice/level_shifter.spice
.include ../spice/driver_low.spice
.include ../spice/driver_high.spice
.include ../spice/pa_array.spice
.include ../spice/bench/array_core.spice
.include ../spice/bench/match.spice

* supplies
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}
rsup1 vdd_src vdd_meter 20m
rsup2 vdd2_src vdd2_meter 20m
vivdd vdd_meter vdd 0
vivdd2 vdd2_meter vdd2 0

* steering outputs and idle flags, cell k on phiA for k <= na, on phiB up to na+nb
* Each steering output has 500 ohm of source impedance, about the steering gate's output stage.
vinl1 inl1_src 0 pulse(0 {vdd*(1 <= na+nb)} {1 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl1 inl1_src inl1 500
vidle1 idle1 0 {vdd*(1 > na+nb)}
vinl2 inl2_src 0 pulse(0 {vdd*(2 <= na+nb)} {2 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl2 inl2_src inl2 500
vidle2 idle2 0 {vdd*(2 > na+nb)}
vinl3 inl3_src 0 pulse(0 {vdd*(3 <= na+nb)} {3 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl3 inl3_src inl3 500
vidle3 idle3 0 {vdd*(3 > na+nb)}
vinl4 inl4_src 0 pulse(0 {vdd*(4 <= na+nb)} {4 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl4 inl4_src inl4 500
vidle4 idle4 0 {vdd*(4 > na+nb)}
vinl5 inl5_src 0 pulse(0 {vdd*(5 <= na+nb)} {5 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl5 inl5_src inl5 500
vidle5 idle5 0 {vdd*(5 > na+nb)}
vinl6 inl6_src 0 pulse(0 {vdd*(6 <= na+nb)} {6 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl6 inl6_src inl6 500
vidle6 idle6 0 {vdd*(6 > na+nb)}
vinl7 inl7_src 0 pulse(0 {vdd*(7 <= na+nb)} {7 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl7 inl7_src inl7 500
vidle7 idle7 0 {vdd*(7 > na+nb)}
vinl8 inl8_src 0 pulse(0 {vdd*(8 <= na+nb)} {8 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl8 inl8_src inl8 500
vidle8 idle8 0 {vdd*(8 > na+nb)}
vinl9 inl9_src 0 pulse(0 {vdd*(9 <= na+nb)} {9 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl9 inl9_src inl9 500
vidle9 idle9 0 {vdd*(9 > na+nb)}
vinl10 inl10_src 0 pulse(0 {vdd*(10 <= na+nb)} {10 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl10 inl10_src inl10 500
vidle10 idle10 0 {vdd*(10 > na+nb)}
vinl11 inl11_src 0 pulse(0 {vdd*(11 <= na+nb)} {11 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl11 inl11_src inl11 500
vidle11 idle11 0 {vdd*(11 > na+nb)}
vinl12 inl12_src 0 pulse(0 {vdd*(12 <= na+nb)} {12 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl12 inl12_src inl12 500
vidle12 idle12 0 {vdd*(12 > na+nb)}
vinl13 inl13_src 0 pulse(0 {vdd*(13 <= na+nb)} {13 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl13 inl13_src inl13 500
vidle13 idle13 0 {vdd*(13 > na+nb)}
vinl14 inl14_src 0 pulse(0 {vdd*(14 <= na+nb)} {14 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl14 inl14_src inl14 500
vidle14 idle14 0 {vdd*(14 > na+nb)}
vinl15 inl15_src 0 pulse(0 {vdd*(15 <= na+nb)} {15 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl15 inl15_src inl15 500
vidle15 idle15 0 {vdd*(15 > na+nb)}
vinl16 inl16_src 0 pulse(0 {vdd*(16 <= na+nb)} {16 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl16 inl16_src inl16 500
vidle16 idle16 0 {vdd*(16 > na+nb)}
vinl17 inl17_src 0 pulse(0 {vdd*(17 <= na+nb)} {17 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl17 inl17_src inl17 500
vidle17 idle17 0 {vdd*(17 > na+nb)}
vinl18 inl18_src 0 pulse(0 {vdd*(18 <= na+nb)} {18 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl18 inl18_src inl18 500
vidle18 idle18 0 {vdd*(18 > na+nb)}
vinl19 inl19_src 0 pulse(0 {vdd*(19 <= na+nb)} {19 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl19 inl19_src inl19 500
vidle19 idle19 0 {vdd*(19 > na+nb)}
vinl20 inl20_src 0 pulse(0 {vdd*(20 <= na+nb)} {20 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl20 inl20_src inl20 500
vidle20 idle20 0 {vdd*(20 > na+nb)}
vinl21 inl21_src 0 pulse(0 {vdd*(21 <= na+nb)} {21 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl21 inl21_src inl21 500
vidle21 idle21 0 {vdd*(21 > na+nb)}
vinl22 inl22_src 0 pulse(0 {vdd*(22 <= na+nb)} {22 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl22 inl22_src inl22 500
vidle22 idle22 0 {vdd*(22 > na+nb)}
vinl23 inl23_src 0 pulse(0 {vdd*(23 <= na+nb)} {23 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl23 inl23_src inl23 500
vidle23 idle23 0 {vdd*(23 > na+nb)}
vinl24 inl24_src 0 pulse(0 {vdd*(24 <= na+nb)} {24 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl24 inl24_src inl24 500
vidle24 idle24 0 {vdd*(24 > na+nb)}
vinl25 inl25_src 0 pulse(0 {vdd*(25 <= na+nb)} {25 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl25 inl25_src inl25 500
vidle25 idle25 0 {vdd*(25 > na+nb)}
vinl26 inl26_src 0 pulse(0 {vdd*(26 <= na+nb)} {26 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl26 inl26_src inl26 500
vidle26 idle26 0 {vdd*(26 > na+nb)}
vinl27 inl27_src 0 pulse(0 {vdd*(27 <= na+nb)} {27 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl27 inl27_src inl27 500
vidle27 idle27 0 {vdd*(27 > na+nb)}
vinl28 inl28_src 0 pulse(0 {vdd*(28 <= na+nb)} {28 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl28 inl28_src inl28 500
vidle28 idle28 0 {vdd*(28 > na+nb)}
vinl29 inl29_src 0 pulse(0 {vdd*(29 <= na+nb)} {29 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl29 inl29_src inl29 500
vidle29 idle29 0 {vdd*(29 > na+nb)}
vinl30 inl30_src 0 pulse(0 {vdd*(30 <= na+nb)} {30 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl30 inl30_src inl30 500
vidle30 idle30 0 {vdd*(30 > na+nb)}
vinl31 inl31_src 0 pulse(0 {vdd*(31 <= na+nb)} {31 <= na ? ta : tb} {tedge} {tedge} {twidth} {tper})
rinl31 inl31_src inl31 500
vidle31 idle31 0 {vdd*(31 > na+nb)}

xcore inl1 inl2 inl3 inl4 inl5 inl6 inl7 inl8 inl9 inl10 inl11 inl12 inl13 inl14 inl15 inl16 inl17 inl18 inl19 inl20 inl21 inl22 inl23 inl24 inl25 inl26 inl27 inl28 inl29 inl30 inl31
+ idle1 idle2 idle3 idle4 idle5 idle6 idle7 idle8 idle9 idle10 idle11 idle12 idle13 idle14 idle15 idle16 idle17 idle18 idle19 idle20 idle21 idle22 idle23 idle24 idle25 idle26 idle27 idle28 idle29 idle30 idle31
+ top vdd vdd2 0 array_core

.control
.include gen/array_stress_save.ctl
save v(out) v(top) v(match_mid) i(vivdd) i(vivdd2) i(lmatch) v(xcore.gp1) v(xcore.gn1)
tran 1p 3.5n 0 1p

* power over the last four periods
meas tran vout_rms rms v(out) from=1.8333n to=3.5n
let pin_vdd = v(vdd)*i(vivdd)
let pin_vdd2 = v(vdd2)*i(vivdd2)
meas tran pvdd avg pin_vdd from=1.8333n to=3.5n
meas tran pvdd2 avg pin_vdd2 from=1.8333n to=3.5n
let pout_mw = 1000*vout_rms^2/50
let pout_dbm = 10*log10(pout_mw)
let pvdd_mw = 1000*pvdd
let pvdd2_mw = 1000*pvdd2

* A pin that returns power counts as zero
let ptotal_mw = pvdd_mw*(pvdd_mw gt 0) + pvdd2_mw*(pvdd2_mw gt 0)
let efficiency_pct = 100*pout_mw/ptotal_mw
print pout_dbm efficiency_pct ptotal_mw pvdd_mw pvdd2_mw

* top-plate slope and switch-node edges
let top_slope = abs(deriv(v(top)))*1e-9
meas tran top_slope_mv_ps max top_slope from=1n to=3.5n
let low_level = 0.1*v(vdd2)[0]
let high_level = 0.9*v(vdd2)[0]
meas tran edge_rise trig v(xcore.xarray.xs1_out) val=$&low_level rise=4 targ v(xcore.xarray.xs1_out) val=$&high_level rise=4
meas tran edge_fall trig v(xcore.xarray.xs1_out) val=$&high_level fall=4 targ v(xcore.xarray.xs1_out) val=$&low_level fall=4
let edge_rise_ps = 1e12*edge_rise
let edge_fall_ps = 1e12*edge_fall
print top_slope_mv_ps edge_rise_ps edge_fall_ps

* gate timing of cell 1
* Conduction counts from mid-swing. Dead time is taken where each gate is 0.35 V past its
* off rail, and is positive when the opposite switch has turned off first.
let gp_mid = (v(vdd) + v(vdd2))/2
let gp_on = v(xcore.gp1) lt gp_mid
let gn_on = v(xcore.gn1) gt v(vdd)/2
meas tran gp_on_avg avg gp_on from=1.8333n to=3.5n
meas tran gn_on_avg avg gn_on from=1.8333n to=3.5n
meas tran gp_min_v min v(xcore.gp1) from=1.8333n to=3.5n
meas tran gn_max_v max v(xcore.gn1) from=1.8333n to=3.5n
let gp_low_pct = 100*gp_on_avg
let gn_high_pct = 100*gn_on_avg
let gp_threshold = v(vdd2)[0] - 0.35
meas tran gn_off_t when v(xcore.gn1)=0.35 fall=LAST
meas tran gp_on_t when v(xcore.gp1)=$&gp_threshold fall=LAST
meas tran gp_off_t when v(xcore.gp1)=$&gp_threshold rise=LAST
meas tran gn_on_t when v(xcore.gn1)=0.35 rise=LAST
let period = 1/2.4e9
let lag_np = gp_on_t - gn_off_t
let lag_pn = gn_on_t - gp_off_t
let dead_np_ps = 1e12*(lag_np - period*floor(lag_np/period + 0.5))
let dead_pn_ps = 1e12*(lag_pn - period*floor(lag_pn/period + 0.5))
print gp_low_pct gn_high_pct gp_min_v gn_max_v dead_np_ps dead_pn_ps

* largest excursion of any switch node past its rail
let excursion_v = -1
let beyond = max(v(xcore.xarray.xs1_out) - v(vdd2), -v(xcore.xarray.xs1_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs2_out) - v(vdd2), -v(xcore.xarray.xs2_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs3_out) - v(vdd2), -v(xcore.xarray.xs3_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs4_out) - v(vdd2), -v(xcore.xarray.xs4_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs5_out) - v(vdd2), -v(xcore.xarray.xs5_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs6_out) - v(vdd2), -v(xcore.xarray.xs6_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs7_out) - v(vdd2), -v(xcore.xarray.xs7_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs8_out) - v(vdd2), -v(xcore.xarray.xs8_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs9_out) - v(vdd2), -v(xcore.xarray.xs9_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs10_out) - v(vdd2), -v(xcore.xarray.xs10_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs11_out) - v(vdd2), -v(xcore.xarray.xs11_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs12_out) - v(vdd2), -v(xcore.xarray.xs12_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs13_out) - v(vdd2), -v(xcore.xarray.xs13_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs14_out) - v(vdd2), -v(xcore.xarray.xs14_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs15_out) - v(vdd2), -v(xcore.xarray.xs15_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs16_out) - v(vdd2), -v(xcore.xarray.xs16_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs17_out) - v(vdd2), -v(xcore.xarray.xs17_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs18_out) - v(vdd2), -v(xcore.xarray.xs18_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs19_out) - v(vdd2), -v(xcore.xarray.xs19_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs20_out) - v(vdd2), -v(xcore.xarray.xs20_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs21_out) - v(vdd2), -v(xcore.xarray.xs21_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs22_out) - v(vdd2), -v(xcore.xarray.xs22_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs23_out) - v(vdd2), -v(xcore.xarray.xs23_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs24_out) - v(vdd2), -v(xcore.xarray.xs24_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs25_out) - v(vdd2), -v(xcore.xarray.xs25_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs26_out) - v(vdd2), -v(xcore.xarray.xs26_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs27_out) - v(vdd2), -v(xcore.xarray.xs27_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs28_out) - v(vdd2), -v(xcore.xarray.xs28_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs29_out) - v(vdd2), -v(xcore.xarray.xs29_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs30_out) - v(vdd2), -v(xcore.xarray.xs30_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
let beyond = max(v(xcore.xarray.xs31_out) - v(vdd2), -v(xcore.xarray.xs31_out))
meas tran beyond_max max beyond from=0.5n to=3.5n
let excursion_v = max(excursion_v, beyond_max)
print excursion_v

* stress over the whole run
.include gen/array_stress_eval.ctl
rusage time
.endc
.end
