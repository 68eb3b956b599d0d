Pawcap pa bench: peak power, efficiency and device stress over the stress codes
.param vdd=1.2 vdd2=2.4 fc=2.4g

* bench and core
.include ../spice/bench/whole.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}

* codes
* All idle with phases running, s0a31b0 from 0.3 ns (measured 2.5 to 4.17 ns), then the
* four stress codes, an enable change in the middle of a phiA pulse and a sector change.
.include gen/controls_pa.spice

.control
.include gen/stress_save.ctl
save v(out) v(match_mid) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2) i(lmatch)
tran 1p 11.5n 0 5p

* output at s0a31b0
meas tran vout_rms rms v(out) from=2.5n to=4.1667n
let pin_vdd = v(vdd_core)*i(vivdd)
let pin_vdd2 = v(vdd2_core)*i(vivdd2)
let pin_match = (v(match_mid)-v(out))*i(lmatch)
meas tran pvdd avg pin_vdd from=2.5n to=4.1667n
meas tran pvdd2 avg pin_vdd2 from=2.5n to=4.1667n
meas tran ivdd_ma avg i(vivdd) from=2.5n to=4.1667n
meas tran ivdd2_ma avg i(vivdd2) from=2.5n to=4.1667n
meas tran pmatch avg pin_match from=2.5n to=4.1667n
let pout_mw = 1000*vout_rms^2/50
let pout_dbm = 10*log10(pout_mw)

* A pin that returns power is counted as zero, because a regulator upstream can't take it back.
let pvdd_mw = 1000*pvdd
let pvdd2_mw = 1000*pvdd2
let ptotal_mw = 1000*(pvdd*(pvdd gt 0) + pvdd2*(pvdd2 gt 0))
let efficiency_pct = 100*pout_mw/ptotal_mw
let pmatch_loss_mw = 1000*pmatch
let ivdd_ma = 1000*ivdd_ma
let ivdd2_ma = 1000*ivdd2_ma
print pout_dbm pout_mw efficiency_pct ptotal_mw pvdd_mw pvdd2_mw ivdd_ma ivdd2_ma pmatch_loss_mw

* stress over the whole run
.include gen/stress_eval.ctl
rusage time
.endc
.end
