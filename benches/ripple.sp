Pawcap ripple bench: output sidebands for 50 mV peak-to-peak at 20 MHz on the VDD pin
.param vdd=1.2 vdd2=2.4 fc=2.4g fm=20meg

* bench and core
.include ../spice/bench/whole.spice
vsup1 vdd_src 0 sin({vdd} 25m {fm})
vsup2 vdd2_src 0 {vdd2}

* regulator in its loaded state
.include ../spice/bench/loaded.spice
.ic v(xcore.vddf)={vddf_loaded} v(xcore.xfe.gate)={gate_loaded}
.include ../spice/bench/latches_core.spice

* code
* s0a31b0 from 0.3 ns. The fit takes half a ripple period (25 ns, 60 carrier periods)
* after 3 ns of settling.
.include gen/controls_ripple.spice

.control
save v(out)
tran 1p 28n 0 5p
let fc = 2.4e9
let fm = 20e6
let t0 = 3e-9
let t1 = 28e-9
print fc fm t0 t1 > meta.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out)
rusage time
.endc
.end
