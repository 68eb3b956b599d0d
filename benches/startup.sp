Pawcap startup bench: 1 us power-up with phases stopped and every cell idle, then phases on
.param vdd=1.2 vdd2=2.4 fc=2.4g

* bench and core
* VDD2 ramps with VDD at 2:1, so the high-domain p-wells (on VDD) never forward bias
* into the n-wells on VDD2, and VDD2 - VDD never exceeds VDD.
.include ../spice/bench/whole.spice
.param tstart=1.12u
vsup1 vdd_src 0 pwl(0 0 1u {vdd})
vsup2 vdd2_src 0 pwl(0 0 1u {vdd2})

* codes
* The decoder holds sector 0 and every cell idle in reset. Phases start at 1.12 us and
* s0a31b0 follows at 1.13 us.
.include gen/controls_startup.spice

* level shifter latches start in the state worst for Mp1 (on), with the idle preset released
.ic v(xcore.xcell1.xls.x)=0.05 v(xcore.xcell1.xls.xb)=0 v(xcore.xcell1.xls.p)=0.05 v(xcore.xcell1.xls.pb)=0
.ic v(xcore.xcell2.xls.x)=0.05 v(xcore.xcell2.xls.xb)=0 v(xcore.xcell2.xls.p)=0.05 v(xcore.xcell2.xls.pb)=0
.ic v(xcore.xcell3.xls.x)=0.05 v(xcore.xcell3.xls.xb)=0 v(xcore.xcell3.xls.p)=0.05 v(xcore.xcell3.xls.pb)=0
.ic v(xcore.xcell4.xls.x)=0.05 v(xcore.xcell4.xls.xb)=0 v(xcore.xcell4.xls.p)=0.05 v(xcore.xcell4.xls.pb)=0
.ic v(xcore.xcell5.xls.x)=0.05 v(xcore.xcell5.xls.xb)=0 v(xcore.xcell5.xls.p)=0.05 v(xcore.xcell5.xls.pb)=0
.ic v(xcore.xcell6.xls.x)=0.05 v(xcore.xcell6.xls.xb)=0 v(xcore.xcell6.xls.p)=0.05 v(xcore.xcell6.xls.pb)=0
.ic v(xcore.xcell7.xls.x)=0.05 v(xcore.xcell7.xls.xb)=0 v(xcore.xcell7.xls.p)=0.05 v(xcore.xcell7.xls.pb)=0
.ic v(xcore.xcell8.xls.x)=0.05 v(xcore.xcell8.xls.xb)=0 v(xcore.xcell8.xls.p)=0.05 v(xcore.xcell8.xls.pb)=0
.ic v(xcore.xcell9.xls.x)=0.05 v(xcore.xcell9.xls.xb)=0 v(xcore.xcell9.xls.p)=0.05 v(xcore.xcell9.xls.pb)=0
.ic v(xcore.xcell10.xls.x)=0.05 v(xcore.xcell10.xls.xb)=0 v(xcore.xcell10.xls.p)=0.05 v(xcore.xcell10.xls.pb)=0
.ic v(xcore.xcell11.xls.x)=0.05 v(xcore.xcell11.xls.xb)=0 v(xcore.xcell11.xls.p)=0.05 v(xcore.xcell11.xls.pb)=0
.ic v(xcore.xcell12.xls.x)=0.05 v(xcore.xcell12.xls.xb)=0 v(xcore.xcell12.xls.p)=0.05 v(xcore.xcell12.xls.pb)=0
.ic v(xcore.xcell13.xls.x)=0.05 v(xcore.xcell13.xls.xb)=0 v(xcore.xcell13.xls.p)=0.05 v(xcore.xcell13.xls.pb)=0
.ic v(xcore.xcell14.xls.x)=0.05 v(xcore.xcell14.xls.xb)=0 v(xcore.xcell14.xls.p)=0.05 v(xcore.xcell14.xls.pb)=0
.ic v(xcore.xcell15.xls.x)=0.05 v(xcore.xcell15.xls.xb)=0 v(xcore.xcell15.xls.p)=0.05 v(xcore.xcell15.xls.pb)=0
.ic v(xcore.xcell16.xls.x)=0.05 v(xcore.xcell16.xls.xb)=0 v(xcore.xcell16.xls.p)=0.05 v(xcore.xcell16.xls.pb)=0
.ic v(xcore.xcell17.xls.x)=0.05 v(xcore.xcell17.xls.xb)=0 v(xcore.xcell17.xls.p)=0.05 v(xcore.xcell17.xls.pb)=0
.ic v(xcore.xcell18.xls.x)=0.05 v(xcore.xcell18.xls.xb)=0 v(xcore.xcell18.xls.p)=0.05 v(xcore.xcell18.xls.pb)=0
.ic v(xcore.xcell19.xls.x)=0.05 v(xcore.xcell19.xls.xb)=0 v(xcore.xcell19.xls.p)=0.05 v(xcore.xcell19.xls.pb)=0
.ic v(xcore.xcell20.xls.x)=0.05 v(xcore.xcell20.xls.xb)=0 v(xcore.xcell20.xls.p)=0.05 v(xcore.xcell20.xls.pb)=0
.ic v(xcore.xcell21.xls.x)=0.05 v(xcore.xcell21.xls.xb)=0 v(xcore.xcell21.xls.p)=0.05 v(xcore.xcell21.xls.pb)=0
.ic v(xcore.xcell22.xls.x)=0.05 v(xcore.xcell22.xls.xb)=0 v(xcore.xcell22.xls.p)=0.05 v(xcore.xcell22.xls.pb)=0
.ic v(xcore.xcell23.xls.x)=0.05 v(xcore.xcell23.xls.xb)=0 v(xcore.xcell23.xls.p)=0.05 v(xcore.xcell23.xls.pb)=0
.ic v(xcore.xcell24.xls.x)=0.05 v(xcore.xcell24.xls.xb)=0 v(xcore.xcell24.xls.p)=0.05 v(xcore.xcell24.xls.pb)=0
.ic v(xcore.xcell25.xls.x)=0.05 v(xcore.xcell25.xls.xb)=0 v(xcore.xcell25.xls.p)=0.05 v(xcore.xcell25.xls.pb)=0
.ic v(xcore.xcell26.xls.x)=0.05 v(xcore.xcell26.xls.xb)=0 v(xcore.xcell26.xls.p)=0.05 v(xcore.xcell26.xls.pb)=0
.ic v(xcore.xcell27.xls.x)=0.05 v(xcore.xcell27.xls.xb)=0 v(xcore.xcell27.xls.p)=0.05 v(xcore.xcell27.xls.pb)=0
.ic v(xcore.xcell28.xls.x)=0.05 v(xcore.xcell28.xls.xb)=0 v(xcore.xcell28.xls.p)=0.05 v(xcore.xcell28.xls.pb)=0
.ic v(xcore.xcell29.xls.x)=0.05 v(xcore.xcell29.xls.xb)=0 v(xcore.xcell29.xls.p)=0.05 v(xcore.xcell29.xls.pb)=0
.ic v(xcore.xcell30.xls.x)=0.05 v(xcore.xcell30.xls.xb)=0 v(xcore.xcell30.xls.p)=0.05 v(xcore.xcell30.xls.pb)=0
.ic v(xcore.xcell31.xls.x)=0.05 v(xcore.xcell31.xls.xb)=0 v(xcore.xcell31.xls.p)=0.05 v(xcore.xcell31.xls.pb)=0

.control
.include gen/stress_save.ctl
save v(out) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2) v(xcore.vddf)
tran 1n 1.1325u 0 2n

* static current after power-up, phases stopped, every cell idle
meas tran ivdd_static avg i(vivdd) from=1.05u to=1.1u
meas tran ivdd2_static avg i(vivdd2) from=1.05u to=1.1u
meas tran vddf_stopped_v avg v(xcore.vddf) from=1.05u to=1.1u
let static_ma = 1000*(abs(ivdd_static) + abs(ivdd2_static))
let ivdd_static_ma = 1000*ivdd_static
let ivdd2_static_ma = 1000*ivdd2_static
print static_ma ivdd_static_ma ivdd2_static_ma

* p-well to n-well forward bias over the whole run
let well_bias = v(vdd_core) - v(vdd2_core)
meas tran well_forward_v max well_bias from=0 to=1.1325u

* output once running
meas tran vout_rms rms v(out) from=1.1317u to=1.1325u
let pout_dbm = 10*log10(1000*vout_rms^2/50 + 1e-9)
print pout_dbm

.include gen/stress_eval.ctl
rusage time
.endc
.end
