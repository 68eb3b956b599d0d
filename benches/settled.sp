Pawcap settled supply power: s0a31b0 for 80 ns, against the pa bench's window reading
.param vdd=1.2 vdd2=2.4 fc=2.4g

* bench
.include ../spice/bench/phases.spice
.include ../spice/bench/package.spice
.include ../spice/bench/match.spice
.include ../spice/bench/buffers.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}

* core, opened as in the pa bench
.include ../spice/pa_cell.spice
.include gen/core_bare.spice
.probe i(xdecap)
.include ../spice/bench/loaded.spice
.ic v(vddf)={vddf_loaded} v(xfe.gate)={gate_loaded}
.include ../spice/bench/latches_open.spice

* s0a31b0 from 0.3 ns, as in the pa bench
.include gen/controls_ripple.spice

.control
save v(out) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2) i(xdecap:vdd) i(xdecap:vdd2)
tran 1p 80n 0 5p

* the pa bench's window reading, 2.5 to 4.17 ns
meas tran window_rms rms v(out) from=2.5n to=4.1667n
let pin_vdd = v(vdd_core)*i(vivdd)
let pin_vdd2 = v(vdd2_core)*i(vivdd2)
let decap_vdd = v(vdd_core)*i(xdecap:vdd)
let decap_vdd2 = v(vdd2_core)*i(xdecap:vdd2)
let block_vdd = i(vivdd) - i(xdecap:vdd)
let block_vdd2 = i(vivdd2) - i(xdecap:vdd2)
meas tran wpin_vdd avg pin_vdd from=2.5n to=4.1667n
meas tran wpin_vdd2 avg pin_vdd2 from=2.5n to=4.1667n
meas tran wdecap_vdd avg decap_vdd from=2.5n to=4.1667n
meas tran wdecap_vdd2 avg decap_vdd2 from=2.5n to=4.1667n
meas tran wblock_vdd avg block_vdd from=2.5n to=4.1667n
meas tran wblock_vdd2 avg block_vdd2 from=2.5n to=4.1667n
let window_pout_mw = 1000*window_rms^2/50
let window_pvdd_mw = 1000*(wpin_vdd - wdecap_vdd + 0.05*wblock_vdd^2)
let window_pvdd2_mw = 1000*(wpin_vdd2 - wdecap_vdd2 + 0.05*wblock_vdd2^2)
let window_efficiency_pct = 100*window_pout_mw/(window_pvdd2_mw + window_pvdd_mw*(window_pvdd_mw gt 0))

* settled reading
* The ring is under 0.1 mV from 40 ns on, so 40 to 80 ns (96 carrier periods) is taken.
* The sources are DC, so their power is the source voltage times the average current.
meas tran settled_rms rms v(out) from=40n to=80n
meas tran ivdd_settled avg i(vivdd) from=40n to=80n
meas tran ivdd2_settled avg i(vivdd2) from=40n to=80n
meas tran vdd2_ring_min min v(vdd2_core) from=40n to=80n
meas tran vdd2_ring_max max v(vdd2_core) from=40n to=80n
let settled_pout_mw = 1000*settled_rms^2/50
let settled_pvdd_mw = 1000*vdd*ivdd_settled
let settled_pvdd2_mw = 1000*vdd2*ivdd2_settled
let settled_efficiency_pct = 100*settled_pout_mw/(settled_pvdd2_mw + settled_pvdd_mw*(settled_pvdd_mw gt 0))
let agreement_pct = 100*(window_efficiency_pct - settled_efficiency_pct)/settled_efficiency_pct
print window_pout_mw window_pvdd_mw window_pvdd2_mw window_efficiency_pct
print settled_pout_mw settled_pvdd_mw settled_pvdd2_mw settled_efficiency_pct agreement_pct
rusage time
.endc
.end
