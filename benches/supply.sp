Pawcap supply bench: package ring for codes alternating 31 and 1 at 80 MHz
.param vdd=1.2 vdd2=2.4

* bench
* Core currents at s0a31b0 and s0a1b0 from the pa bench at tt (121 and 35 mA at 1.2 V,
* about 8 and 2 mA at count 1), scaled with the supply. The core is a pair of current
* sources here, so only the package and the decoupling are simulated.
.include ../spice/bench/package.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}
xdecap vdd_core vdd2_core 0 decap
.param i2high={0.1*vdd} i1high={0.029*vdd} i2low={0.0067*vdd} i1low={0.0017*vdd}
ivdd2 vdd2_core 0 pwl(0 0 1n 0 1.1n {i2high} 13.6n {i2high} 13.7n {i2low} 26.1n {i2low}
+ 26.2n {i2high} 38.6n {i2high} 38.7n {i2low} 51.1n {i2low} 51.2n {i2high} 63.6n {i2high}
+ 63.7n {i2low})
ivdd vdd_core 0 pwl(0 0 1n 0 1.1n {i1high} 13.6n {i1high} 13.7n {i1low} 26.1n {i1low}
+ 26.2n {i1high} 38.6n {i1high} 38.7n {i1low} 51.1n {i1low} 51.2n {i1high} 63.6n {i1high}
+ 63.7n {i1low})

.control
tran 10p 76n

* excursions once the first code has settled, against the level at the end
meas tran high_max max v(vdd2_core) from=13.6n to=76n
meas tran high_min min v(vdd2_core) from=13.6n to=76n
meas tran low_max max v(vdd_core) from=13.6n to=76n
meas tran low_min min v(vdd_core) from=13.6n to=76n
meas tran high_end avg v(vdd2_core) from=75n to=76n
meas tran low_end avg v(vdd_core) from=75n to=76n
let ring_vdd2_mv = 1000*max(abs(high_max - high_end), abs(high_min - high_end))
let ring_vdd_mv = 1000*max(abs(low_max - low_end), abs(low_min - low_end))
print ring_vdd2_mv ring_vdd_mv
.endc
.end
