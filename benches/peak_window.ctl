* s0a31b0 over four periods from 2.5 ns: output, and supply power as a settled supply gives it
* The package still rings in the window, so what the decoupling stacks take or give back
* is taken out at their own terminals, and the package's 50 mohm is added at the average
* current of the rest of the core. VDDF is still moving as well, and the 2.3 nF inside
* fe_supply covers part of the front end's current. Once VDDF has settled the follower
* carries all of it from VDD2, so the charge that the copy of that decoupling gives up is
* counted at VDD2.
meas tran vout_rms rms v(out) from=2.5n to=4.1667n
let pin_vdd = v(vdd_core)*i(vivdd)
let pin_vdd2 = v(vdd2_core)*i(vivdd2)
let decap_vdd = v(vdd_core)*i(xdecap:vdd)
let decap_vdd2 = v(vdd2_core)*i(xdecap:vdd2)
let block_vdd = i(vivdd) - i(xdecap:vdd)
let block_vdd2 = i(vivdd2) - i(xdecap:vdd2)
meas tran pvdd_pin avg pin_vdd from=2.5n to=4.1667n
meas tran pvdd2_pin avg pin_vdd2 from=2.5n to=4.1667n
meas tran pdecap_vdd avg decap_vdd from=2.5n to=4.1667n
meas tran pdecap_vdd2 avg decap_vdd2 from=2.5n to=4.1667n
meas tran iblock_vdd avg block_vdd from=2.5n to=4.1667n
meas tran iblock_vdd2 avg block_vdd2 from=2.5n to=4.1667n
meas tran vdd2_window avg v(vdd2_core) from=2.5n to=4.1667n
meas tran ifedecap avg i(efedecap) from=2.5n to=4.1667n
meas tran vddf_start_v find v(vddf) at=2.5n
meas tran vddf_end_v find v(vddf) at=4.1667n
let pvdd = pvdd_pin - pdecap_vdd + 0.05*iblock_vdd^2
let pvdd2 = pvdd2_pin - pdecap_vdd2 + vdd2_window*ifedecap + 0.05*(iblock_vdd2 + ifedecap)^2

* A pin that returns power is counted as zero, because a regulator upstream can't take it back.
let pout_mw = 1000*vout_rms^2/50
let pout_dbm = 10*log10(pout_mw)
let pvdd_mw = 1000*pvdd
let pvdd2_mw = 1000*pvdd2
let pdecap_mw = 1000*(pdecap_vdd + pdecap_vdd2)
let pfedecap_mw = 1000*vdd2_window*ifedecap
let ptotal_mw = 1000*(pvdd*(pvdd gt 0) + pvdd2*(pvdd2 gt 0))
let efficiency_pct = 100*pout_mw/ptotal_mw
let efficiency_sum_pct = 100*pout_mw/(pvdd_mw + pvdd2_mw)
