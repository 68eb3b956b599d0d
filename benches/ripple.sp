Pawcap ripple bench: output sidebands for 50 mV peak-to-peak at 20 MHz on the VDD pin
.param vdd=1.2 vdd2=2.4 fc=2.4g fm=20meg
.param ripple=25m sign=1 tstop=10.5n maxstep=5p maxstep_minus={maxstep}
.csparam ripple_peak={ripple}
.csparam tstop={tstop}
.csparam maxstep={maxstep}
.csparam maxstep_minus={maxstep_minus}

* bench and core
.include ../spice/bench/whole.spice
* The ripple starts at its peak. The operating point then leaves the decoupling and the
* package in the ripple's own steady state, so they do not ring at its onset.
vsup1 vdd_src 0 sin({vdd} {sign*ripple} {fm} 0 0 90)
vsup2 vdd2_src 0 {vdd2}

* regulator in its loaded state
.include ../spice/bench/loaded.spice
.ic v(xcore.vddf)={vddf_loaded} v(xcore.xfe.gate)={gate_loaded}
.include ../spice/bench/latches_core.spice

* code
* s0a31b0 from 0.3 ns
.include gen/controls_ripple.spice

* The package and decoupling settle over tens of ns, far longer than the window. The
* same run with the ripple's sign reversed settles alike, and the measurement keeps only
* what changes sign with the ripple.
.control
save v(out) v(vdd_src)

* ripple as given
tran 1p $&tstop 0 $&maxstep
rusage time
linearize v(out) v(vdd_src)
set plus_plot = $curplot

* ripple reversed
alterparam sign=-1
reset
tran 1p $&tstop 0 $&maxstep_minus
rusage time
linearize v(out) v(vdd_src)
let out_minus = v(out)
let out_plus = {$plus_plot}.v(out)
let vdd_minus = v(vdd_src)
let vdd_plus = {$plus_plot}.v(vdd_src)

let fc = 2.4e9
let fm = 20e6
let t0 = 3e-9
let t1 = tstop
let ripple = ripple_peak
print fc fm t0 t1 ripple > meta.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt out_plus out_minus vdd_plus vdd_minus
.endc
.end
