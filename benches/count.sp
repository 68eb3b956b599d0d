Pawcap count bench: output amplitude against the unary count on phiA
.param vdd=1.2 vdd2=2.4 fc=2.4g

* bench and core
.include ../spice/bench/whole.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}

* regulator in its loaded state
.include ../spice/bench/loaded.spice
.ic v(xcore.vddf)={vddf_loaded} v(xcore.xfe.gate)={gate_loaded}
.include ../spice/bench/latches_core.spice

* codes
* Counts 0 4 9 13 18 22 27 31 on sector 0, six carrier periods each from 0.3 ns. Four
* periods are left for the match (2L/R is 0.33 ns) and the last two are measured.
.include gen/controls_count.spice

.control
save v(out)
tran 1p 20.3n 0 5p
let fc = 2.4e9
let t0 = 0.3e-9
let tstep = 2.5e-9
let nstep = 8
let count0 = 0
let count1 = 4
let count2 = 9
let count3 = 13
let count4 = 18
let count5 = 22
let count6 = 27
let count7 = 31
print fc t0 tstep nstep count0 count1 count2 count3 count4 count5 count6 count7 > meta.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out)
rusage time
.endc
.end
