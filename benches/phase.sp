Pawcap phase steps: front end with 31 steering gates and their next stages, sectors 0 to 7 in turn
.param vdd=1.2 vdd2=2.4 fc=2.4g reltol=1e-3 cwire=3f

.include ../spice/bench/phases.spice
.include ../spice/fe_supply.spice
.include ../spice/phase_mux.spice
.include ../spice/phase_driver.spice
.include ../spice/steer.spice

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

* steering gate loads
.include ../spice/bench/next_stages.spice

xnext1 out1 vdd 0 next_stages
xnext2 out2 vdd 0 next_stages
xnext3 out3 vdd 0 next_stages
xnext4 out4 vdd 0 next_stages
xnext5 out5 vdd 0 next_stages
xnext6 out6 vdd 0 next_stages
xnext7 out7 vdd 0 next_stages
xnext8 out8 vdd 0 next_stages
xnext9 out9 vdd 0 next_stages
xnext10 out10 vdd 0 next_stages
xnext11 out11 vdd 0 next_stages
xnext12 out12 vdd 0 next_stages
xnext13 out13 vdd 0 next_stages
xnext14 out14 vdd 0 next_stages
xnext15 out15 vdd 0 next_stages
xnext16 out16 vdd 0 next_stages
xnext17 out17 vdd 0 next_stages
xnext18 out18 vdd 0 next_stages
xnext19 out19 vdd 0 next_stages
xnext20 out20 vdd 0 next_stages
xnext21 out21 vdd 0 next_stages
xnext22 out22 vdd 0 next_stages
xnext23 out23 vdd 0 next_stages
xnext24 out24 vdd 0 next_stages
xnext25 out25 vdd 0 next_stages
xnext26 out26 vdd 0 next_stages
xnext27 out27 vdd 0 next_stages
xnext28 out28 vdd 0 next_stages
xnext29 out29 vdd 0 next_stages
xnext30 out30 vdd 0 next_stages
xnext31 out31 vdd 0 next_stages

.csparam fc={fc} t0={t0} tsec={tsec} tstop={t0+8*tsec} tpre={2*tsec} tfill={2*tper}
* ngspice's default tolerance, tightened for agreement runs (--at reltol=1e-4)
.csparam reltol={reltol}

* the follower gate and the load current are kept for the pre-run only
.save v(ph0) v(vddf) i(vload) v(xfe.gate) v(muxa) v(muxb) v(linea) v(lineb)
.save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16) v(out17) v(out18) v(out19) v(out20) v(out21) v(out22) v(out23) v(out24) v(out25) v(out26) v(out27) v(out28) v(out29) v(out30) v(out31)

.control
option reltol=$&reltol

* pre-run for the VDDF start
tran 1p $&tpre 0 10p
meas tran iavg avg i(vload) from=$&tsec to=$&tpre
meas tran qload integ i(vload) from=0 to=$&tfill
* the charge is taken from the 2.3 nF decap in fe_supply
let vmiss=(iavg*tfill-qload)/2.3e-9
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
* phiA and phiB as the output sums them, cells 1 to 16 on A and 17 to 31 on B
let phia=(v(out1)+v(out2)+v(out3)+v(out4)+v(out5)+v(out6)+v(out7)+v(out8)+v(out9)+v(out10)+v(out11)+v(out12)+v(out13)+v(out14)+v(out15)+v(out16))/16
let phib=(v(out17)+v(out18)+v(out19)+v(out20)+v(out21)+v(out22)+v(out23)+v(out24)+v(out25)+v(out26)+v(out27)+v(out28)+v(out29)+v(out30)+v(out31))/15
set wr_singlescale
set wr_vecnames
* The single gates read before (out16, out31) and the mux and driver outputs go along,
* to place an offset along the path.
wrdata wave.txt v(ph0) phia phib v(out16) v(out31) v(muxa) v(muxb) v(linea) v(lineb)

* duty at every steering gate
* Taken from the rising and falling crossings of VDDF/2 in the measured period of each
* sector, whichever comes first. The mean of a thresholded wave is only as fine as the time
* step, which moved it by up to 1.7 points.
let level = v(vddf)/2
let duty_min_pct = 100
let duty_max_pct = 0
foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let edge = v(out$cell) - level
    let sector = 0
    while sector lt 8
        let stop = t0 + (sector + 1)*tsec
        let begin = stop - 1/fc
        let rising = -1
        let falling = -1
        meas tran rising when edge=0 rise=1 td=$&begin
        meas tran falling when edge=0 fall=1 td=$&begin
        if rising lt begin or rising gt stop or falling lt begin or falling gt stop
            echo "duty: no edges at out$cell in sector $&sector"
            quit 1
        end
        if rising lt falling
            let duty_pct = 100*(falling - rising)*fc
        else
            let duty_pct = 100 - 100*(rising - falling)*fc
        end
        let duty_min_pct = min(duty_min_pct, duty_pct)
        let duty_max_pct = max(duty_max_pct, duty_pct)
        let sector = sector + 1
    end
end
print duty_min_pct duty_max_pct
setplot const
let nsec=8
print fc t0 tsec nsec > meta.txt
rusage
.endc

.end
