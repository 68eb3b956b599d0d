* Eight 2.4 GHz bench phases, 45 degrees apart, 0 to vdd
* Needs .param fc, vdd. Each phase has 50 ps edges, 100 ohm source and 20 fF at the pin.
.param tper={1/fc} tedge=50p tstep={tper/8} twidth={tper/2-tedge} tstart=0

vph0 ph0_src 0 pulse(0 {vdd} {tstart+0*tstep} {tedge} {tedge} {twidth} {tper})
vph1 ph1_src 0 pulse(0 {vdd} {tstart+1*tstep} {tedge} {tedge} {twidth} {tper})
vph2 ph2_src 0 pulse(0 {vdd} {tstart+2*tstep} {tedge} {tedge} {twidth} {tper})
vph3 ph3_src 0 pulse(0 {vdd} {tstart+3*tstep} {tedge} {tedge} {twidth} {tper})
vph4 ph4_src 0 pulse(0 {vdd} {tstart+4*tstep} {tedge} {tedge} {twidth} {tper})
vph5 ph5_src 0 pulse(0 {vdd} {tstart+5*tstep} {tedge} {tedge} {twidth} {tper})
vph6 ph6_src 0 pulse(0 {vdd} {tstart+6*tstep} {tedge} {tedge} {twidth} {tper})
vph7 ph7_src 0 pulse(0 {vdd} {tstart+7*tstep} {tedge} {tedge} {twidth} {tper})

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
