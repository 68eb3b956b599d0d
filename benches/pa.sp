Pawcap pa bench: peak power, efficiency and device stress over the stress codes
.param vdd=1.2 vdd2=2.4 fc=2.4g reltol=1e-3

* bench
.include ../spice/bench/phases.spice
.include ../spice/bench/package.spice
.include ../spice/bench/match.spice
.include ../spice/bench/buffers.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}

* core, opened so that the decoupling's and the regulator's terminal currents can be probed
.include ../spice/pa_cell.spice
.include gen/core_bare.spice
.probe i(xdecap)
.probe i(xfe)

* regulator, started at its settled state by the pre-run in the .control
.include ../spice/bench/loaded.spice
.param vddf0={vddf_loaded} gate0={gate_loaded}
.ic v(vddf)={vddf0} v(xfe.gate)={gate0}
.include ../spice/bench/fe_start.spice
.include ../spice/bench/latches_open.spice

* copy of the regulator's decoupling, for the efficiency reading
.include ../spice/bench/fe_decap_copy.spice

* codes
* All idle with phases running, s0a31b0 from 0.3 ns (measured 2.5 to 4.17 ns), then the
* four stress codes in sector 3, an enable change in the middle of a phiA pulse and the
* sector change 3 to 4, which turns over three bits of the binary sector.
* A sector change reaches the array about 1.2 ns after its control step at slow (buffers,
* the next pulse of the new phase, 790 ps of front end), so the last step comes 4.25 ns
* before the end and every step is seen at the array for 3 ns at least.
.include gen/controls_pa.spice

* ngspice's default tolerance, tightened for agreement runs (--at reltol=1e-4)
.csparam reltol={reltol} vddf0={vddf0} iload_fit={iload_fit}

.control
.include gen/stress_open_save.ctl
save v(out) v(match_mid) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2) i(lmatch) v(vddf) v(xfe.gate) i(xdecap:vdd) i(xdecap:vdd2) i(efedecap) i(xfe:vddf) i(xfe:sense) v(vddf_low) v(vddf_high) v(xfelow.gate) v(xfehigh.gate)
* The default tolerance reads stress up to 24 mV low against reltol=1e-4, and power and
* efficiency within 0.06 dB and 0.8%. Both stress rows miss at fast by more than that, and
* the power rows clear or miss by more than that, so no verdict hangs on it and the bench
* runs at the default tolerance. Run it tight once a row comes within that of its limit.
option reltol=$&reltol
.include loaded_start.ctl
tran 1p 14.5n 0 5p

* peak power and efficiency at s0a31b0
.include peak_window.ctl
let pin_match = (v(match_mid)-v(out))*i(lmatch)
meas tran pmatch avg pin_match from=2.5n to=4.1667n
let pmatch_loss_mw = 1000*pmatch
let ivdd_ma = 1000*iblock_vdd
let ivdd2_ma = 1000*iblock_vdd2
print pout_dbm pout_mw efficiency_pct efficiency_sum_pct ptotal_mw pvdd_mw pvdd2_mw pdecap_mw pfedecap_mw ivdd_ma ivdd2_ma pmatch_loss_mw

* switch-node excursion past the rails at each stress code (R1), cells 1 and 31
* Each window runs from 1.1 ns after its step, about when the code reaches the array at slow
* (1.15 ns at -40 C), to 0.4 ns after the next step, before that code reaches it at fast (0.45 ns).
let over1 = v(xarray.xs1_out) - v(vdd2_core)
let over31 = v(xarray.xs31_out) - v(vdd2_core)
let under1 = -v(xarray.xs1_out)
let under31 = -v(xarray.xs31_out)
meas tran o1_30 max over1 from=5.5667n to=6.1167n
meas tran o31_30 max over31 from=5.5667n to=6.1167n
meas tran u1_30 max under1 from=5.5667n to=6.1167n
meas tran u31_30 max under31 from=5.5667n to=6.1167n
meas tran o1_16 max over1 from=6.8167n to=7.3667n
meas tran o31_16 max over31 from=6.8167n to=7.3667n
meas tran u1_16 max under1 from=6.8167n to=7.3667n
meas tran u31_16 max under31 from=6.8167n to=7.3667n
meas tran o1_1615 max over1 from=8.0667n to=8.6167n
meas tran o31_1615 max over31 from=8.0667n to=8.6167n
meas tran u1_1615 max under1 from=8.0667n to=8.6167n
meas tran u31_1615 max under31 from=8.0667n to=8.6167n
meas tran o1_130 max over1 from=9.3167n to=10.2229n
meas tran o31_130 max over31 from=9.3167n to=10.2229n
meas tran u1_130 max under1 from=9.3167n to=10.2229n
meas tran u31_130 max under31 from=9.3167n to=10.2229n
let excursion_s3a30b0_v = max(max(o1_30, o31_30), max(u1_30, u31_30))
let excursion_s3a16b0_v = max(max(o1_16, o31_16), max(u1_16, u31_16))
let excursion_s3a16b15_v = max(max(o1_1615, o31_1615), max(u1_1615, u31_1615))
let excursion_s3a1b30_v = max(max(o1_130, o31_130), max(u1_130, u31_130))
print excursion_s3a30b0_v excursion_s3a16b0_v excursion_s3a16b15_v excursion_s3a1b30_v

* enable arrival, cell 31 idle to phiB at the s3a16b15 step
let rise31 = v(xarray.xs31_out) - v(vdd_core)
meas tran cell31_on when rise31=0 rise=1 td=6.9667n
let enable_arrival_ns = 1e9*(cell31_on - 6.9667n)
print enable_arrival_ns

* stress over the whole run
.include gen/stress_open_eval.ctl
rusage time
.endc
.end
