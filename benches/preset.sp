Pawcap preset bench: one cell through power-up with VDDF late, release, idle again and release
.param vdd=1.2 vdd2=2.4 fc=2.4g
.param tper={1/fc}

.include ../spice/steer.spice
.include ../spice/level_shifter.spice
.include ../spice/driver_low.spice
.include ../spice/driver_high.spice

* supplies
* VDD and VDD2 ramp at 2:1 over 1 us. VDDF stands in for the regulator, arriving 0.6 us
* late, the case that once woke the preset in the wrong state.
vvdd vdd 0 pwl(0 0 1u {vdd})
vvdd2 vdd2 0 pwl(0 0 1u {vdd2})
vvddf vddf 0 pwl(0 0 0.6u 0 1.05u {vdd*0.97})

* enable and phase
* ENA rises at 1.13 us, falls at 1.14 us and rises again at 1.15 us. The phase runs from
* 1.115 us through 100 ohm, like the bench phase sources.
vena ena 0 pwl(0 0 1.13u 0 1.1301u {vdd*0.97} 1.14u {vdd*0.97} 1.1401u 0 1.15u 0 1.1501u {vdd*0.97})
vph ph_src 0 pulse(0 {vdd*0.97} 1.115u 50p 50p {tper/2-50p} {tper})
rph ph_src ph 100

* one cell with its loads
xsteer ph 0 ena 0 out idle vddf vdd 0 steer
xls out idle outh vdd vdd2 0 level_shifter
xlow out gn vdd 0 driver_low
xhigh outh gp vdd vdd2 0 driver_high
cgn gn 0 60f $ Mn1 gate with wire
cgp gp 0 160f $ Mp1 gate with wire

* latches start slightly toward the wrong states (Mp1 on, preset released)
.ic v(xls.x)=0 v(xls.xb)=0.05 v(xls.p)=0.05 v(xls.pb)=0
* At slow the operating point at zero supply stops on an isolbox diode without a shunt.
.option rshunt=1e12

.control
tran 0.5n 1.16u 0 1n

* preset latch and main latch in each state
meas tran p_idle_v avg v(xls.p) from=1.12u to=1.129u
meas tran p_active_v avg v(xls.p) from=1.1395u to=1.1399u
meas tran p_rearmed_v avg v(xls.p) from=1.145u to=1.1499u
meas tran x_idle_v avg v(xls.x) from=1.12u to=1.129u
meas tran gp_min_active_v min v(gp) from=1.133u to=1.1399u
meas tran gp_min_idle_v min v(gp) from=1.143u to=1.1499u

* widest swing across the preset's and main latch's devices
let preset_gate_v = max(vecmax(abs(v(xls.pb)-v(xls.p))), max(vecmax(abs(v(xls.pb)-v(vdd2))), vecmax(abs(v(xls.p)-v(vdd2)))))
let preset_low_v = max(vecmax(abs(v(xls.pb)-v(vdd))), vecmax(abs(v(xls.p)-v(vdd))))
let latch_v = vecmax(abs(v(xls.x)-v(xls.xb)))
let mpre_gd_v = vecmax(abs(v(xls.p)-v(xls.x)))

* static current with every node settled, before the enable
meas tran ivdd_static avg i(vvdd) from=1.05u to=1.1u
meas tran ivdd2_static avg i(vvdd2) from=1.05u to=1.1u
let static_ua = 1e6*(abs(ivdd_static) + abs(ivdd2_static))
print preset_gate_v preset_low_v latch_v mpre_gd_v static_ua
.endc
.end
