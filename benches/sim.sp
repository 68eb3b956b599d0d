Pawcap sim: one code on the whole core at the given conditions
.param vdd=1.2 vdd2=2.4 fc=2.4g sector=0 counta=31 countb=0

* bench and core
.include ../spice/bench/whole.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}

* regulator in its loaded state
.include ../spice/bench/loaded.spice
.ic v(xcore.vddf)={vddf_loaded} v(xcore.xfe.gate)={gate_loaded}
.include ../spice/bench/latches_core.spice

* code from the parameters, held from time zero
.include gen/controls_dc.spice

.control
.include gen/stress_save.ctl
save v(out) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2)
tran 1p 4.2n 0 5p

* output over the last four periods
meas tran vout_rms rms v(out) from=2.5n to=4.1667n
let pin_vdd = v(vdd_core)*i(vivdd)
let pin_vdd2 = v(vdd2_core)*i(vivdd2)
meas tran pvdd avg pin_vdd from=2.5n to=4.1667n
meas tran pvdd2 avg pin_vdd2 from=2.5n to=4.1667n
let pout_mw = 1000*vout_rms^2/50
let pout_dbm = 10*log10(pout_mw + 1e-9)
let pvdd_mw = 1000*pvdd
let pvdd2_mw = 1000*pvdd2
let ptotal_mw = 1000*(pvdd*(pvdd gt 0) + pvdd2*(pvdd2 gt 0))
let efficiency_pct = 100*pout_mw/ptotal_mw
print pout_dbm pout_mw efficiency_pct ptotal_mw pvdd_mw pvdd2_mw

.include gen/stress_eval.ctl
rusage time
.endc
.end
