Pawcap mux deck: mux A, its phase driver and line, kit buffers on the select lines, sector 0 then 1
.param vdd=1.2 vdd2=2.4 fc=2.4g cwire=3f

.include ../spice/bench/phases.spice
.include ../spice/phase_mux.spice
.include ../spice/phase_driver.spice
.include ../spice/steer.spice

* supplies
* VDDF comes from a DC source at the regulator's loaded level instead of fe_supply, because
* the deck carries one mux and driver, half the load that the regulator is trimmed for.
.include ../spice/bench/loaded.spice
vvdd vdd 0 {vdd}
vvddf vddf 0 {vddf_loaded}

* sector sequence
* SEL0 is held for seven periods, then SEL1 for seven more, with the change 0.7 period ahead
* of the new sector as in the phase bench.
.param tsec={7*tper+tstep} tchange={tsec-0.7*tper} tsel=30p
vsel0 sel0_src 0 pwl(0 {vdd} {tchange} {vdd} {tchange+tsel} 0)
vsel1 sel1_src 0 pwl(0 0 {tchange} 0 {tchange+tsel} {vdd})
vsel_off sel_off 0 0
xbsel0 sel0 sel0_src vdd 0 sg13g2_buf_1
xbsel1 sel1 sel1_src vdd 0 sg13g2_buf_1
xbsel2 sel2 sel_off vdd 0 sg13g2_buf_1
xbsel3 sel3 sel_off vdd 0 sg13g2_buf_1
xbsel4 sel4 sel_off vdd 0 sg13g2_buf_1
xbsel5 sel5 sel_off vdd 0 sg13g2_buf_1
xbsel6 sel6 sel_off vdd 0 sg13g2_buf_1
xbsel7 sel7 sel_off vdd 0 sg13g2_buf_1

* mux and driver
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 mux vddf 0 phase_mux
xdrv mux line vddf 0 phase_driver

* steering gates
* Cells 1 to 16 on the line and 17 to 31 on a quiet B line, as the phase bench loads line A.
ven_on en_on 0 {vdd}
ven_off en_off 0 0
xbena1 ena1 en_on vdd 0 sg13g2_buf_1
xbenb1 enb1 en_off vdd 0 sg13g2_buf_1
xbena2 ena2 en_on vdd 0 sg13g2_buf_1
xbenb2 enb2 en_off vdd 0 sg13g2_buf_1
xbena3 ena3 en_on vdd 0 sg13g2_buf_1
xbenb3 enb3 en_off vdd 0 sg13g2_buf_1
xbena4 ena4 en_on vdd 0 sg13g2_buf_1
xbenb4 enb4 en_off vdd 0 sg13g2_buf_1
xbena5 ena5 en_on vdd 0 sg13g2_buf_1
xbenb5 enb5 en_off vdd 0 sg13g2_buf_1
xbena6 ena6 en_on vdd 0 sg13g2_buf_1
xbenb6 enb6 en_off vdd 0 sg13g2_buf_1
xbena7 ena7 en_on vdd 0 sg13g2_buf_1
xbenb7 enb7 en_off vdd 0 sg13g2_buf_1
xbena8 ena8 en_on vdd 0 sg13g2_buf_1
xbenb8 enb8 en_off vdd 0 sg13g2_buf_1
xbena9 ena9 en_on vdd 0 sg13g2_buf_1
xbenb9 enb9 en_off vdd 0 sg13g2_buf_1
xbena10 ena10 en_on vdd 0 sg13g2_buf_1
xbenb10 enb10 en_off vdd 0 sg13g2_buf_1
xbena11 ena11 en_on vdd 0 sg13g2_buf_1
xbenb11 enb11 en_off vdd 0 sg13g2_buf_1
xbena12 ena12 en_on vdd 0 sg13g2_buf_1
xbenb12 enb12 en_off vdd 0 sg13g2_buf_1
xbena13 ena13 en_on vdd 0 sg13g2_buf_1
xbenb13 enb13 en_off vdd 0 sg13g2_buf_1
xbena14 ena14 en_on vdd 0 sg13g2_buf_1
xbenb14 enb14 en_off vdd 0 sg13g2_buf_1
xbena15 ena15 en_on vdd 0 sg13g2_buf_1
xbenb15 enb15 en_off vdd 0 sg13g2_buf_1
xbena16 ena16 en_on vdd 0 sg13g2_buf_1
xbenb16 enb16 en_off vdd 0 sg13g2_buf_1
xbena17 ena17 en_off vdd 0 sg13g2_buf_1
xbenb17 enb17 en_on vdd 0 sg13g2_buf_1
xbena18 ena18 en_off vdd 0 sg13g2_buf_1
xbenb18 enb18 en_on vdd 0 sg13g2_buf_1
xbena19 ena19 en_off vdd 0 sg13g2_buf_1
xbenb19 enb19 en_on vdd 0 sg13g2_buf_1
xbena20 ena20 en_off vdd 0 sg13g2_buf_1
xbenb20 enb20 en_on vdd 0 sg13g2_buf_1
xbena21 ena21 en_off vdd 0 sg13g2_buf_1
xbenb21 enb21 en_on vdd 0 sg13g2_buf_1
xbena22 ena22 en_off vdd 0 sg13g2_buf_1
xbenb22 enb22 en_on vdd 0 sg13g2_buf_1
xbena23 ena23 en_off vdd 0 sg13g2_buf_1
xbenb23 enb23 en_on vdd 0 sg13g2_buf_1
xbena24 ena24 en_off vdd 0 sg13g2_buf_1
xbenb24 enb24 en_on vdd 0 sg13g2_buf_1
xbena25 ena25 en_off vdd 0 sg13g2_buf_1
xbenb25 enb25 en_on vdd 0 sg13g2_buf_1
xbena26 ena26 en_off vdd 0 sg13g2_buf_1
xbenb26 enb26 en_on vdd 0 sg13g2_buf_1
xbena27 ena27 en_off vdd 0 sg13g2_buf_1
xbenb27 enb27 en_on vdd 0 sg13g2_buf_1
xbena28 ena28 en_off vdd 0 sg13g2_buf_1
xbenb28 enb28 en_on vdd 0 sg13g2_buf_1
xbena29 ena29 en_off vdd 0 sg13g2_buf_1
xbenb29 enb29 en_on vdd 0 sg13g2_buf_1
xbena30 ena30 en_off vdd 0 sg13g2_buf_1
xbenb30 enb30 en_on vdd 0 sg13g2_buf_1
xbena31 ena31 en_off vdd 0 sg13g2_buf_1
xbenb31 enb31 en_on vdd 0 sg13g2_buf_1
xsteer1 line 0 ena1 enb1 out1 idle1 vddf vdd 0 steer
xsteer2 line 0 ena2 enb2 out2 idle2 vddf vdd 0 steer
xsteer3 line 0 ena3 enb3 out3 idle3 vddf vdd 0 steer
xsteer4 line 0 ena4 enb4 out4 idle4 vddf vdd 0 steer
xsteer5 line 0 ena5 enb5 out5 idle5 vddf vdd 0 steer
xsteer6 line 0 ena6 enb6 out6 idle6 vddf vdd 0 steer
xsteer7 line 0 ena7 enb7 out7 idle7 vddf vdd 0 steer
xsteer8 line 0 ena8 enb8 out8 idle8 vddf vdd 0 steer
xsteer9 line 0 ena9 enb9 out9 idle9 vddf vdd 0 steer
xsteer10 line 0 ena10 enb10 out10 idle10 vddf vdd 0 steer
xsteer11 line 0 ena11 enb11 out11 idle11 vddf vdd 0 steer
xsteer12 line 0 ena12 enb12 out12 idle12 vddf vdd 0 steer
xsteer13 line 0 ena13 enb13 out13 idle13 vddf vdd 0 steer
xsteer14 line 0 ena14 enb14 out14 idle14 vddf vdd 0 steer
xsteer15 line 0 ena15 enb15 out15 idle15 vddf vdd 0 steer
xsteer16 line 0 ena16 enb16 out16 idle16 vddf vdd 0 steer
xsteer17 line 0 ena17 enb17 out17 idle17 vddf vdd 0 steer
xsteer18 line 0 ena18 enb18 out18 idle18 vddf vdd 0 steer
xsteer19 line 0 ena19 enb19 out19 idle19 vddf vdd 0 steer
xsteer20 line 0 ena20 enb20 out20 idle20 vddf vdd 0 steer
xsteer21 line 0 ena21 enb21 out21 idle21 vddf vdd 0 steer
xsteer22 line 0 ena22 enb22 out22 idle22 vddf vdd 0 steer
xsteer23 line 0 ena23 enb23 out23 idle23 vddf vdd 0 steer
xsteer24 line 0 ena24 enb24 out24 idle24 vddf vdd 0 steer
xsteer25 line 0 ena25 enb25 out25 idle25 vddf vdd 0 steer
xsteer26 line 0 ena26 enb26 out26 idle26 vddf vdd 0 steer
xsteer27 line 0 ena27 enb27 out27 idle27 vddf vdd 0 steer
xsteer28 line 0 ena28 enb28 out28 idle28 vddf vdd 0 steer
xsteer29 line 0 ena29 enb29 out29 idle29 vddf vdd 0 steer
xsteer30 line 0 ena30 enb30 out30 idle30 vddf vdd 0 steer
xsteer31 line 0 ena31 enb31 out31 idle31 vddf vdd 0 steer

* steering gate loads, as in the phase bench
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

.csparam tsec={tsec} tchange={tchange} fc={fc} vdd={vdd}

.save v(ph0) v(ph1) v(sel0) v(sel1) v(mux) v(line) v(vddf) i(vvddf) v(xmux.gated0) v(xmux.gated1)
.save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15) v(out16)

.control
let tstop = 2*tsec
set tstop = $&tstop
tran 1p $tstop 0 10p

* select-line kick
* The held line's excursion above VDD and below it, after the first nanosecond.
let start0 = 1n
let stop0 = tchange
let start1 = tchange + 1n
let stop1 = 2*tsec
meas tran sel0_max max v(sel0) from=$&start0 to=$&stop0
meas tran sel0_min min v(sel0) from=$&start0 to=$&stop0
meas tran sel1_max max v(sel1) from=$&start1 to=$&stop1
meas tran sel1_min min v(sel1) from=$&start1 to=$&stop1
let kick_up_mv = 1000*(max(sel0_max, sel1_max) - vdd)
let kick_down_mv = 1000*(vdd - min(sel0_min, sel1_min))

* duty over the last period of each sector
let level = v(vddf)/2
let duty_min_pct = 100
let duty_max_pct = 0
foreach node out1 out8 out16
    let edge = v($node) - level
    let sector = 0
    while sector lt 2
        let stop = (sector + 1)*tsec
        let begin = stop - 1/fc
        let rising = -1
        let falling = -1
        meas tran rising when edge=0 rise=1 td=$&begin
        meas tran falling when edge=0 fall=1 td=$&begin
        if rising lt begin or rising gt stop or falling lt begin or falling gt stop
            echo "duty: no edges at $node in sector $&sector"
            quit 1
        end
        if rising lt falling
            let duty_pct = 100*(falling - rising)*fc
        else
            let duty_pct = 100 - 100*(rising - falling)*fc
        end
        echo "duty at $node in sector $&sector: $&duty_pct"
        let duty_min_pct = min(duty_min_pct, duty_pct)
        let duty_max_pct = max(duty_max_pct, duty_pct)
        let sector = sector + 1
    end
end
let line_min_pct = 100
let line_max_pct = 0
foreach node line
    let edge = v($node) - level
    let sector = 0
    while sector lt 2
        let stop = (sector + 1)*tsec
        let begin = stop - 1/fc
        let rising = -1
        let falling = -1
        meas tran rising when edge=0 rise=1 td=$&begin
        meas tran falling when edge=0 fall=1 td=$&begin
        if rising lt begin or rising gt stop or falling lt begin or falling gt stop
            echo "duty: no edges at $node in sector $&sector"
            quit 1
        end
        if rising lt falling
            let duty_pct = 100*(falling - rising)*fc
        else
            let duty_pct = 100 - 100*(rising - falling)*fc
        end
        let line_min_pct = min(line_min_pct, duty_pct)
        let line_max_pct = max(line_max_pct, duty_pct)
        let sector = sector + 1
    end
end

* VDDF current
meas tran vddf_ma avg i(vvddf) from=$&start0 to=$&stop0
let vddf_ma = -1000*vddf_ma
print kick_up_mv kick_down_mv duty_min_pct duty_max_pct line_min_pct line_max_pct vddf_ma
rusage
.endc

.end
