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
