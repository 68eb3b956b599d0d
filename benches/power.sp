Pawcap power: where the supply power of one code goes, block by block
.param vdd=1.2 vdd2=2.4 fc=2.4g sector=0 counta=31 countb=0

* bench
.include ../spice/bench/phases.spice
.include ../spice/bench/package.spice
.include ../spice/bench/match.spice
.include ../spice/bench/buffers.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}

* core, opened so that each block's power can be probed
.include ../spice/pa_cell.spice
.include gen/core_open.spice
.include ../spice/bench/loaded.spice
.ic v(vddf)={vddf_loaded} v(xfe.gate)={gate_loaded}
.include ../spice/bench/latches_open.spice

* code from the parameters, held from time zero
.include gen/controls_dc.spice

.control
save v(out) v(match_mid) v(vdd_core) v(vdd2_core) i(vivdd) i(vivdd2) i(lmatch)
tran 1p 4.2n 0 5p

* averages over the last four periods
let pin_vdd = v(vdd_core)*i(vivdd)
let pin_vdd2 = v(vdd2_core)*i(vivdd2)
let pin_match = (v(match_mid)-v(out))*i(lmatch)
meas tran vout_rms rms v(out) from=2.5n to=4.1667n
meas tran pvdd avg pin_vdd from=2.5n to=4.1667n
meas tran pvdd2 avg pin_vdd2 from=2.5n to=4.1667n
meas tran pmatch avg pin_match from=2.5n to=4.1667n
meas tran pfe avg xfe:power from=2.5n to=4.1667n
meas tran pmuxa avg xmuxa:power from=2.5n to=4.1667n
meas tran pmuxb avg xmuxb:power from=2.5n to=4.1667n
meas tran pdrva avg xdrva:power from=2.5n to=4.1667n
meas tran pdrvb avg xdrvb:power from=2.5n to=4.1667n
meas tran parray avg xarray:power from=2.5n to=4.1667n
meas tran pdecap avg xdecap:power from=2.5n to=4.1667n

* the 31 cells: steering, level shifter and both gate drivers
let pcells_t = xcell1:power
let cell = 2
while cell le 31
    let pcells_t = pcells_t + xcell$&cell:power
    let cell = cell + 1
end
meas tran pcells avg pcells_t from=2.5n to=4.1667n

let pout_mw = 1000*vout_rms^2/50
let pmatch_loss_mw = 1000*pmatch
let parray_mw = 1000*parray
let pcells_mw = 1000*pcells
let pfront_mw = 1000*(pfe + pmuxa + pmuxb + pdrva + pdrvb)
let pfe_supply_mw = 1000*pfe
let pdecap_mw = 1000*pdecap
let ppins_mw = 1000*(pvdd + pvdd2)
let pblocks_mw = pout_mw + pmatch_loss_mw + parray_mw + pcells_mw + pfront_mw + pdecap_mw
print pout_mw pmatch_loss_mw parray_mw pcells_mw pfront_mw pfe_supply_mw pdecap_mw pblocks_mw ppins_mw
rusage time
.endc
.end
