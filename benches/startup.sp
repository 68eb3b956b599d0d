Pawcap startup bench: 1 us power-up with phases stopped and every cell idle, phases on and off, 1 us power-down
.param vdd=1.2 vdd2=2.4 fc=2.4g reltol=1e-3

* bench and core
* VDD2 ramps with VDD at 2:1, so the high-domain p-wells (on VDD) never forward bias
* into the n-wells on VDD2, and VDD2 - VDD never exceeds VDD.
.include ../spice/bench/package.spice
.include ../spice/bench/match.spice
.include ../spice/bench/buffers.spice
.include ../spice/bench/core.spice
.include ../spice/pawcap.spice
.include ../spice/pa_cell.spice
vsup1 vdd_src 0 pwl(0 0 1u {vdd} 1.35u {vdd} 2.35u 0)
vsup2 vdd2_src 0 pwl(0 0 1u {vdd2} 1.35u {vdd2} 2.35u 0)

* phases
* The bench phases of the other benches (50 ps edges, 100 ohm, 20 fF) with a pulse count,
* so they start at 1.115 us and stop at 1.128 us, once VDDF has settled to its loaded level.
.param tper={1/fc} tedge=50p tstep={tper/8} twidth={tper/2-tedge}
.param tstart=1.115u tstop=1.128u npulse={floor((tstop-tstart)/tper + 0.5)}
vph0 ph0_src 0 pulse(0 {vdd} {tstart+0*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
vph1 ph1_src 0 pulse(0 {vdd} {tstart+1*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
vph2 ph2_src 0 pulse(0 {vdd} {tstart+2*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
vph3 ph3_src 0 pulse(0 {vdd} {tstart+3*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
vph4 ph4_src 0 pulse(0 {vdd} {tstart+4*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
vph5 ph5_src 0 pulse(0 {vdd} {tstart+5*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
vph6 ph6_src 0 pulse(0 {vdd} {tstart+6*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
vph7 ph7_src 0 pulse(0 {vdd} {tstart+7*tstep} {tedge} {tedge} {twidth} {tper} {npulse})
rph0 ph0_src ph0 100
rph1 ph1_src ph1 100
rph2 ph2_src ph2 100
rph3 ph3_src ph3 100
rph4 ph4_src ph4 100
rph5 ph5_src ph5 100
rph6 ph6_src ph6 100
rph7 ph7_src ph7 100
cph0 ph0 0 20f
cph1 ph1 0 20f
cph2 ph2 0 20f
cph3 ph3 0 20f
cph4 ph4 0 20f
cph5 ph5 0 20f
cph6 ph6 0 20f
cph7 ph7 0 20f

* solver
* At slow the operating point at zero supply stops on an isolbox diode (gmin and source
* stepping fail, timestep too small at the first point). A 1e12 ohm shunt on every node
* lets gmin stepping finish, and draws 1 pA per volt.
.option rshunt=1e12

* codes
* Sector 0 with every cell idle throughout. The front end still draws its full load from the
* first phase edge, because idle steering gates toggle their dummies. The array's own start
* from idle into s0a31b0 is the pa bench's first step.
.include gen/controls_startup.spice

* level shifter latches start in the state worst for Mp1 (on), with the idle preset released
.ic v(xcore.xcell1.xls.x)=0 v(xcore.xcell1.xls.xb)=0.05 v(xcore.xcell1.xls.p)=0.05 v(xcore.xcell1.xls.pb)=0
.ic v(xcore.xcell2.xls.x)=0 v(xcore.xcell2.xls.xb)=0.05 v(xcore.xcell2.xls.p)=0.05 v(xcore.xcell2.xls.pb)=0
.ic v(xcore.xcell3.xls.x)=0 v(xcore.xcell3.xls.xb)=0.05 v(xcore.xcell3.xls.p)=0.05 v(xcore.xcell3.xls.pb)=0
.ic v(xcore.xcell4.xls.x)=0 v(xcore.xcell4.xls.xb)=0.05 v(xcore.xcell4.xls.p)=0.05 v(xcore.xcell4.xls.pb)=0
.ic v(xcore.xcell5.xls.x)=0 v(xcore.xcell5.xls.xb)=0.05 v(xcore.xcell5.xls.p)=0.05 v(xcore.xcell5.xls.pb)=0
.ic v(xcore.xcell6.xls.x)=0 v(xcore.xcell6.xls.xb)=0.05 v(xcore.xcell6.xls.p)=0.05 v(xcore.xcell6.xls.pb)=0
.ic v(xcore.xcell7.xls.x)=0 v(xcore.xcell7.xls.xb)=0.05 v(xcore.xcell7.xls.p)=0.05 v(xcore.xcell7.xls.pb)=0
.ic v(xcore.xcell8.xls.x)=0 v(xcore.xcell8.xls.xb)=0.05 v(xcore.xcell8.xls.p)=0.05 v(xcore.xcell8.xls.pb)=0
.ic v(xcore.xcell9.xls.x)=0 v(xcore.xcell9.xls.xb)=0.05 v(xcore.xcell9.xls.p)=0.05 v(xcore.xcell9.xls.pb)=0
.ic v(xcore.xcell10.xls.x)=0 v(xcore.xcell10.xls.xb)=0.05 v(xcore.xcell10.xls.p)=0.05 v(xcore.xcell10.xls.pb)=0
.ic v(xcore.xcell11.xls.x)=0 v(xcore.xcell11.xls.xb)=0.05 v(xcore.xcell11.xls.p)=0.05 v(xcore.xcell11.xls.pb)=0
.ic v(xcore.xcell12.xls.x)=0 v(xcore.xcell12.xls.xb)=0.05 v(xcore.xcell12.xls.p)=0.05 v(xcore.xcell12.xls.pb)=0
.ic v(xcore.xcell13.xls.x)=0 v(xcore.xcell13.xls.xb)=0.05 v(xcore.xcell13.xls.p)=0.05 v(xcore.xcell13.xls.pb)=0
.ic v(xcore.xcell14.xls.x)=0 v(xcore.xcell14.xls.xb)=0.05 v(xcore.xcell14.xls.p)=0.05 v(xcore.xcell14.xls.pb)=0
.ic v(xcore.xcell15.xls.x)=0 v(xcore.xcell15.xls.xb)=0.05 v(xcore.xcell15.xls.p)=0.05 v(xcore.xcell15.xls.pb)=0
.ic v(xcore.xcell16.xls.x)=0 v(xcore.xcell16.xls.xb)=0.05 v(xcore.xcell16.xls.p)=0.05 v(xcore.xcell16.xls.pb)=0
.ic v(xcore.xcell17.xls.x)=0 v(xcore.xcell17.xls.xb)=0.05 v(xcore.xcell17.xls.p)=0.05 v(xcore.xcell17.xls.pb)=0
.ic v(xcore.xcell18.xls.x)=0 v(xcore.xcell18.xls.xb)=0.05 v(xcore.xcell18.xls.p)=0.05 v(xcore.xcell18.xls.pb)=0
.ic v(xcore.xcell19.xls.x)=0 v(xcore.xcell19.xls.xb)=0.05 v(xcore.xcell19.xls.p)=0.05 v(xcore.xcell19.xls.pb)=0
.ic v(xcore.xcell20.xls.x)=0 v(xcore.xcell20.xls.xb)=0.05 v(xcore.xcell20.xls.p)=0.05 v(xcore.xcell20.xls.pb)=0
.ic v(xcore.xcell21.xls.x)=0 v(xcore.xcell21.xls.xb)=0.05 v(xcore.xcell21.xls.p)=0.05 v(xcore.xcell21.xls.pb)=0
.ic v(xcore.xcell22.xls.x)=0 v(xcore.xcell22.xls.xb)=0.05 v(xcore.xcell22.xls.p)=0.05 v(xcore.xcell22.xls.pb)=0
.ic v(xcore.xcell23.xls.x)=0 v(xcore.xcell23.xls.xb)=0.05 v(xcore.xcell23.xls.p)=0.05 v(xcore.xcell23.xls.pb)=0
.ic v(xcore.xcell24.xls.x)=0 v(xcore.xcell24.xls.xb)=0.05 v(xcore.xcell24.xls.p)=0.05 v(xcore.xcell24.xls.pb)=0
.ic v(xcore.xcell25.xls.x)=0 v(xcore.xcell25.xls.xb)=0.05 v(xcore.xcell25.xls.p)=0.05 v(xcore.xcell25.xls.pb)=0
.ic v(xcore.xcell26.xls.x)=0 v(xcore.xcell26.xls.xb)=0.05 v(xcore.xcell26.xls.p)=0.05 v(xcore.xcell26.xls.pb)=0
.ic v(xcore.xcell27.xls.x)=0 v(xcore.xcell27.xls.xb)=0.05 v(xcore.xcell27.xls.p)=0.05 v(xcore.xcell27.xls.pb)=0
.ic v(xcore.xcell28.xls.x)=0 v(xcore.xcell28.xls.xb)=0.05 v(xcore.xcell28.xls.p)=0.05 v(xcore.xcell28.xls.pb)=0
.ic v(xcore.xcell29.xls.x)=0 v(xcore.xcell29.xls.xb)=0.05 v(xcore.xcell29.xls.p)=0.05 v(xcore.xcell29.xls.pb)=0
.ic v(xcore.xcell30.xls.x)=0 v(xcore.xcell30.xls.xb)=0.05 v(xcore.xcell30.xls.p)=0.05 v(xcore.xcell30.xls.pb)=0
.ic v(xcore.xcell31.xls.x)=0 v(xcore.xcell31.xls.xb)=0.05 v(xcore.xcell31.xls.p)=0.05 v(xcore.xcell31.xls.pb)=0

* ngspice's default tolerance, tightened for agreement runs (--at reltol=1e-4)
.csparam reltol={reltol}

.control
.include gen/stress_save.ctl
save v(out) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2) v(xcore.vddf)
save v(selb1) v(xcore.xmuxb.sel1_s1) v(xcore.xmuxb.gated1)

option reltol=$&reltol
tran 1n 2.4u 0 2n

* static current after power-up, phases stopped, every cell idle
meas tran ivdd_static avg i(vivdd) from=1.05u to=1.1u
meas tran ivdd2_static avg i(vivdd2) from=1.05u to=1.1u
meas tran vddf_stopped_v avg v(xcore.vddf) from=1.05u to=1.1u
let ivdd_static_ma = 1000*ivdd_static
let ivdd2_static_ma = 1000*ivdd2_static

* static current again after the phases have run and stopped
* The follower floats VDDF up once the load stops, until the sink catches it, so the
* supplies hold for 212 ns after the stop and the current is read over its last 50 ns.
meas tran ivdd_after avg i(vivdd) from=1.3u to=1.35u
meas tran ivdd2_after avg i(vivdd2) from=1.3u to=1.35u
meas tran vddf_after_v avg v(xcore.vddf) from=1.3u to=1.35u
let ivdd_after_ma = 1000*ivdd_after
let ivdd2_after_ma = 1000*ivdd2_after
let static_ma = 1000*max(abs(ivdd_static) + abs(ivdd2_static), abs(ivdd_after) + abs(ivdd2_after))
print static_ma ivdd_static_ma ivdd2_static_ma ivdd_after_ma ivdd2_after_ma vddf_after_v

* p-well to n-well forward bias over the whole run
let well_bias = v(vdd_core) - v(vdd2_core)
meas tran well_forward_v max well_bias from=0 to=2.4u

* VDDF when the phases start
* Settling is taken to 10 mV of the loaded level, above the 3 to 4 mV of 2.4 GHz ripple
* that the front end leaves on the 2.3 nF.
meas tran vddf_start_min min v(xcore.vddf) from=1.115u to=1.128u
meas tran vddf_loaded_v avg v(xcore.vddf) from=1.124u to=1.128u
let vddf_droop_mv = 1000*(vddf_stopped_v - vddf_start_min)
let settle_high = vddf_loaded_v + 0.01
let settle_low = vddf_loaded_v - 0.01
set settle_high = $&settle_high
set settle_low = $&settle_low
let cross_high = -1
let cross_low = -1
if vddf_stopped_v > settle_high
  meas tran cross_high when v(xcore.vddf)=$settle_high cross=last from=1.115u to=1.128u
end
if vddf_start_min < settle_low
  meas tran cross_low when v(xcore.vddf)=$settle_low cross=last from=1.115u to=1.128u
end
meas tran ivdd2_running avg i(vivdd2) from=1.124u to=1.128u
let ivdd2_running_ma = 1000*ivdd2_running
print vddf_loaded_v vddf_droop_mv ivdd2_running_ma

* The loaded level must have stopped moving, or the band moves with it.
meas tran vddf_loaded_early avg v(xcore.vddf) from=1.124u to=1.126u
meas tran vddf_loaded_late avg v(xcore.vddf) from=1.126u to=1.128u
let vddf_drift_mv = 1000*abs(vddf_loaded_late - vddf_loaded_early)
print vddf_drift_mv
if vddf_drift_mv > 2
  echo "startup: VDDF still moves by more than 2 mV at the end of the run, no settling time"
else
  if cross_high < 0
    echo "startup: VDDF did not come down through 10 mV above its loaded level, no settling time"
  else
    let vddf_settle_ns = 1e9*(cross_high - 1.115u)
    if cross_low > cross_high
      let vddf_settle_ns = 1e9*(cross_low - 1.115u)
    end
    print vddf_settle_ns
  end
end

* VDDF after the phases stop
meas tran vddf_stop_peak_v max v(xcore.vddf) from=1.128u to=1.35u
print vddf_stop_peak_v

* VDDF through the power-down
let vddf_over_vdd2 = v(xcore.vddf) - v(vdd2_core)
let vdd_over_vddf = v(vdd_core) - v(xcore.vddf)
meas tran vddf_over_vdd2_v max vddf_over_vdd2 from=1.35u to=2.4u
meas tran vdd_over_vddf_v max vdd_over_vddf from=0 to=2.4u
meas tran vddf_end_v find v(xcore.vddf) at=2.4u
meas tran vdd2_end_v find v(vdd2_core) at=2.4u
print vddf_over_vdd2_v vdd_over_vddf_v vddf_end_v vdd2_end_v

* select line of mux B at phase 1, first pulse and the rest, against the gated node's edge
meas tran selb1_first_v max v(selb1) from=1.115u to=1.1155u
meas tran selb1_later_v max v(selb1) from=1.1155u to=1.128u
meas tran selb1_ramp_v max v(selb1) from=0 to=1.1u
meas tran selb1_down_v max v(selb1) from=1.35u to=2.4u
meas tran sel1_s1_min_v min v(xcore.xmuxb.sel1_s1) from=0 to=2.4u
let gated1_half = v(xcore.xmuxb.gated1) - v(xcore.vddf)/2
meas tran gated1_rise when gated1_half=0 rise=1 td=1.115u
print selb1_first_v selb1_later_v gated1_rise

.include gen/stress_eval.ctl
rusage time
.endc
.end
