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
.probe i(xfe)
.include ../spice/bench/loaded.spice
.param vddf0={vddf_loaded} gate0={gate_loaded}
.ic v(vddf)={vddf0} v(xfe.gate)={gate0}
.include ../spice/bench/fe_start.spice
.include ../spice/bench/latches_open.spice
.include ../spice/bench/fe_decap_copy.spice

* s0a31b0 from 0.3 ns, as in the pa bench
.include gen/controls_ripple.spice

* The .param values are not vectors in .control.
.csparam vdd_source={vdd} vdd2_source={vdd2} vddf0={vddf0} iload_fit={iload_fit}

.control
save v(out) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2) i(xdecap:vdd) i(xdecap:vdd2) v(vddf) v(xfe.gate) i(efedecap) i(xfe:vddf) i(xfe:sense) v(vddf_low) v(vddf_high) v(xfelow.gate) v(xfehigh.gate)
.include loaded_start.ctl
tran 1p 80n 0 5p

* the pa bench's window reading, 2.5 to 4.17 ns
.include peak_window.ctl
let window_pout_dbm = pout_dbm
let window_pvdd_mw = pvdd_mw
let window_pvdd2_mw = pvdd2_mw
let window_pfedecap_mw = pfedecap_mw
let window_efficiency_pct = efficiency_pct

* settled reading
* The ring is under 0.1 mV from 40 ns on, so 40 to 80 ns (96 carrier periods) is taken.
* The sources are DC, so their power is the source voltage times the average current.
meas tran settled_rms rms v(out) from=40n to=80n
meas tran ivdd_settled avg i(vivdd) from=40n to=80n
meas tran ivdd2_settled avg i(vivdd2) from=40n to=80n
meas tran vdd2_ring_min min v(vdd2_core) from=40n to=80n
meas tran vdd2_ring_max max v(vdd2_core) from=40n to=80n
meas tran vddf_settled_v avg v(vddf) from=40n to=80n
meas tran vddf_40_v find v(vddf) at=40n
meas tran vddf_80_v find v(vddf) at=80n
meas tran gate_settled_v avg v(xfe.gate) from=40n to=80n
let vddf_drift_mv = 1000*(vddf_80_v - vddf_40_v)
let settled_pout_mw = 1000*settled_rms^2/50
let settled_pout_dbm = 10*log10(settled_pout_mw)
let settled_pvdd_mw = 1000*vdd_source*ivdd_settled
let settled_pvdd2_mw = 1000*vdd2_source*ivdd2_settled
let settled_ptotal_mw = settled_pvdd2_mw*(settled_pvdd2_mw gt 0) + settled_pvdd_mw*(settled_pvdd_mw gt 0)
let settled_efficiency_pct = 100*settled_pout_mw/settled_ptotal_mw
let agreement_pct = 100*(window_efficiency_pct - settled_efficiency_pct)/settled_efficiency_pct
print window_pout_dbm window_pvdd_mw window_pvdd2_mw window_pfedecap_mw window_efficiency_pct
print settled_pout_dbm settled_pvdd_mw settled_pvdd2_mw settled_ptotal_mw settled_efficiency_pct vddf_settled_v gate_settled_v vddf_drift_mv agreement_pct
rusage time
.endc
.end
