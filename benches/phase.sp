Pawcap phase steps: front end with 31 loaded cells, sectors 0 to 7 in turn
.param vdd=1.2 vdd2=2.4 fc=2.4g

.include ../spice/bench/phases.spice
.include ../spice/fe_supply.spice
.include ../spice/phase_mux.spice
.include ../spice/phase_driver.spice
.include ../spice/steer.spice
.include ../spice/level_shifter.spice
.include ../spice/driver_low.spice

* supplies
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd2}

* VDDF start
* The regulator settles VDDF in about 8 ns after a load step, so a start off the loaded
* value drifts through the first windows and reads as an error at the sector 7 to 0 step.
* A pre-run measures the average load over its second sector, which holds exactly one
* sector change. An operating point with that load as a DC current gives the settled VDDF
* and follower gate, and the real run starts there, VDDF less the charge the cells miss
* while the first edges travel through the front end.
.include ../spice/bench/loaded.spice
.param vddf0={vddf_loaded} gate0={gate_loaded}
.ic v(vddf)={vddf0} v(xfe.gate)={gate0}

* sector sequence
* The phase is taken over the last period of each sector. SEL changes 0.7 period before
* each sector starts, which costs a pulse. At slow the kit buffers take about 250 ps to
* swing SEL, PH to OUT takes 790 ps, and the two pulses after the change come out narrow
* (130 and 200 ps against 220), so four periods a sector are needed to open the measured
* period 1.6 ns after the change. The second pulse still ends inside it at slow, which
* moves phiB against phiA by up to 1.7 degrees. An earlier change would reach the previous
* window at fast. The extra eighth of a period moves each SEL change along with its new
* phase, so every sector meets the same edges.
.param t0=0 tsec={4*tper+tstep} tlead={0.7*tper} tsel=30p
.include ../spice/bench/frontend.spice

.csparam fc={fc} t0={t0} tsec={tsec} tstop={t0+8*tsec} tpre={2*tsec} tfill={2*tper}
* VDDF, the follower gate and the load current are kept for the pre-run only
.save v(ph0) v(out16) v(out31) v(vddf) i(vload) v(xfe.gate)

.control
* pre-run for the VDDF start
tran 1p $&tpre 0 10p
meas tran iavg avg i(vload) from=$&tsec to=$&tpre
meas tran qload integ i(vload) from=0 to=$&tfill
* the charge is taken from the 2 nF decap in fe_supply
let vmiss=(iavg*tfill-qload)/2e-9
set vmiss=$&vmiss
alter iload dc=$&iavg
op
let vstart=v(vddf)-$vmiss
let gstart=v(xfe.gate)
print v(vddf) vstart gstart
alterparam vddf0=$&vstart
alterparam gate0=$&gstart
reset
alter iload dc=0

* sectors 0 to 7
tran 1p $&tstop 0 10p
let phia=v(out16)
let phib=v(out31)
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ph0) phia phib

* duty at the steering gates, over the measured period of each sector
let high_a = v(out16) gt v(vddf)/2
let high_b = v(out31) gt v(vddf)/2
let duty_min_pct = 100
let duty_max_pct = 0
let sector = 0
while sector lt 8
    let stop = t0 + (sector + 1)*tsec
    let begin = stop - 1/fc
    let duty_a = -1
    let duty_b = -1
    meas tran duty_a avg high_a from=$&begin to=$&stop
    meas tran duty_b avg high_b from=$&begin to=$&stop
    if duty_a lt 0 or duty_b lt 0
        echo "duty: no value in sector $&sector"
        quit 1
    end
    let duty_min_pct = min(duty_min_pct, 100*min(duty_a, duty_b))
    let duty_max_pct = max(duty_max_pct, 100*max(duty_a, duty_b))
    let sector = sector + 1
end
print duty_min_pct duty_max_pct
setplot const
let nsec=8
print fc t0 tsec nsec > meta.txt
rusage
.endc

.end
