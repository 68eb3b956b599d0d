Pawcap front-end supply: loop gain at no load and at full load, with the passives at both ends
.param vdd=1.2 vdd2=2.4

* Loop gain by Middlebrook's double injection at one break, the sense input: a voltage run
* gives Tv = -v(x)/v(y), a current run gives Ti = i(x side)/i(y side), and
* T = (Tv Ti - 1)/(Tv + Ti + 2) keeps the loading on both sides of the break.

* supplies
vsup1 vdd 0 {vdd} ac 0
vsup2 vdd2 0 {vdd2} ac 0

* full load
* Average current of the front end (both muxes, both phase drivers, 31 steering gates)
* with the phases running: VDD2 current less its static part in the start-up bench at
* slow and fast (14.6 and 23.5 mA), and at tt a front-end run (17.7 mA over its first
* 2.5 ns) scaled by the 15% that the same run reads low at fast. The corner is told by
* its VDD. A current source gives the output node no damping of its own.
.param ifull={vdd < 1.14 ? 14.6m : (vdd > 1.26 ? 23.5m : 20.4m)}

* regulator at no load
xnoload vdd vdd2 0 vddf0 sense0 fe_supply
vinj0 sense0 vddf0 dc 0 ac 0
iinj0 0 vddf0 dc 0 ac 0

* regulator at full load
xfull vdd vdd2 0 vddf1 sense1 fe_supply
vinj1 sense1 vddf1 dc 0 ac 0
iinj1 0 vddf1 dc 0 ac 0
iload1 vddf1 0 {ifull}

* known loop
* Two transconductors (one inverting) into kit resistors and MIM capacitors, poles near
* 1 MHz and 100 MHz, with a resistor loading the input side of the break, so that a
* voltage injection alone reads it wrong (72 deg against 67 deg at tt). A copy opened at
* the first transconductor's control, where nothing loads the break, gives the exact
* return ratio, and the injection must match it.
vinjk ky kx dc 0 ac 0
iinjk 0 kx dc 0 ac 0
gknown1 ka 0 ky 0 1m
xrk1 ka 0 0 rppd w=1u l=38u b=0
xck1 ka 0 cap_cmim w=100u l=100u
gknown2 0 kx ka 0 1m
xrk2 kx 0 0 rppd w=1u l=38u b=0
xrkin ky 0 0 rppd w=1u l=38u b=0
xck2 kx 0 cap_cmim w=14u l=14u
vopen oy 0 dc 0 ac 1
gopen1 oa 0 oy 0 1m
xro1 oa 0 0 rppd w=1u l=38u b=0
xco1 oa 0 cap_cmim w=100u l=100u
gopen2 0 ox oa 0 1m
xro2 ox 0 0 rppd w=1u l=38u b=0
xroin ox 0 0 rppd w=1u l=38u b=0
xco2 ox 0 cap_cmim w=14u l=14u

.control
* Three passes: the run's own passives, then the kit's wcs and bcs sheet and area values
* (cornerRES.lib and cornerCAP.lib, sections res_wcs, res_bcs, cap_wcs and cap_bcs), set by
* alterparam with the circuit read again. The locked corners tie the passives to the
* transistors (wcs with ss, bcs with ff), but the loop's unity gain is highest with ff
* transistors, cold, at high supply and wcs resistors. The first pass gives the row
* fe_stability and the supply ripple, and the least margin of all three passes gives
* phase_margin_passives_deg. One of the two corner passes repeats the run's own passives at
* slow and fast; each takes seconds. Each analysis makes a new current plot, so the figures
* that the passes carry are kept in variables.
set rk_wcs = 0
set rk_bcs = 0
foreach pass 0 1 2
  set passives = own
  if $pass = 1
    set passives = wcs
    alterparam rsh_rhigh = 1700
    alterparam rsh_rppd = 286.0
    alterparam rsh_rsil = 7.98
    alterparam cap_carea = 1.65e-15
    alterparam cap_cpara = 1.1
    reset
  end
  if $pass = 2
    set passives = bcs
    alterparam rsh_rhigh = 1020
    alterparam rsh_rppd = 234.0
    alterparam rsh_rsil = 6.02
    alterparam cap_carea = 1.35e-15
    alterparam cap_cpara = 0.9
    reset
  end
  echo "fe: $passives passives"

  op
  let vddf_noload_v = v(vddf0)
  let vddf_full_v = v(vddf1)
  let gate_full_v = v(xfull.gate)
  print vddf_noload_v vddf_full_v gate_full_v

* A false operating point (VDDF near or below ground, follower off) has no loop to measure
* and would read as a stable one.
  let half = v(vdd2)/2
  if abs(vddf_full_v/half - 1) > 0.15 or abs(vddf_noload_v/half - 1) > 0.25
    echo "fe: VDDF far from VDD2/2 at the operating point with $passives passives, no figures"
    quit 1
  end

* voltage run, then current run
  alter @vinj0[acmag] = 1
  alter @vinj1[acmag] = 1
  alter @vinjk[acmag] = 1
  ac dec 50 1 10g
  set pv = $curplot
  alter @vinj0[acmag] = 0
  alter @vinj1[acmag] = 0
  alter @vinjk[acmag] = 0
  alter @iinj0[acmag] = 1
  alter @iinj1[acmag] = 1
  alter @iinjk[acmag] = 1
  ac dec 50 1 10g
  set pi = $curplot
  alter @iinj0[acmag] = 0
  alter @iinj1[acmag] = 0
  alter @iinjk[acmag] = 0

  let tv0 = -{$pv}.v(vddf0)/{$pv}.v(sense0)
  let iy0 = -{$pi}.i(vinj0)
  let ti0 = (1 - iy0)/iy0
  let t0 = (tv0*ti0 - 1)/(tv0 + ti0 + 2)
  let tdb0 = db(t0)
  let tph0 = 180/pi*cph(t0)

  let tv1 = -{$pv}.v(vddf1)/{$pv}.v(sense1)
  let iy1 = -{$pi}.i(vinj1)
  let ti1 = (1 - iy1)/iy1
  let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
  let tdb1 = db(t1)
  let tph1 = 180/pi*cph(t1)

  let tvk = -{$pv}.v(kx)/{$pv}.v(ky)
  let iyk = -{$pi}.i(vinjk)
  let tik = (1 - iyk)/iyk
  let tk = (tvk*tik - 1)/(tvk + tik + 2)
  let tdbk = db(tk)
  let tphk = 180/pi*cph(tk)
  let texact = -{$pi}.v(ox)
  let tdbe = db(texact)
  let tphe = 180/pi*cph(texact)

* known loop against its exact copy, in every pass
* A failed meas keeps its old value, so each one starts from a value that fails the check.
  let ugfk = -1
  let phk = 0
  let ugfe = 1
  let phe = 180
  meas ac ugfk when tdbk=0
  meas ac phk find tphk when tdbk=0
  meas ac ugfe when tdbe=0
  meas ac phe find tphe when tdbe=0
  let check_pm_error_deg = abs(phk - phe)
  let check_ugf_error_pct = 100*abs(ugfk/ugfe - 1)
  let check_pm_deg = 180 + phe
  print check_pm_deg check_pm_error_deg check_ugf_error_pct
  if check_pm_error_deg > 0.5 or check_ugf_error_pct > 1
    echo "fe: the injection reads the known loop wrong with $passives passives, no figures"
    quit 1
  end

* The known loop's first resistor, from its exact gain at 1 Hz (0.5 uS^2 R^2), shows that
* the corner passes moved the passives: wcs over bcs must be the kit's 286 over 234 ohm a
* square of rppd.
  let rk = sqrt(2e6*mag(texact[0]))
  if $pass = 1
    set rk_wcs = $&rk
  end
  if $pass = 2
    set rk_bcs = $&rk
  end

* both loads
* A loop whose gain stays under 0 dB at every frequency has no crossing to take a margin
* at. It is stable, and is reported as 180 deg.
  let ugf0 = -1
  let ph0 = -360
  let ugf1 = -1
  let ph1 = -360
  let gain_noload_db = vecmax(tdb0)
  let gain_full_db = vecmax(tdb1)
  if gain_noload_db < 0
    let ugf0 = 0
    let ph0 = 0
  else
    meas ac ugf0 when tdb0=0 fall=last
    meas ac ph0 find tph0 when tdb0=0 fall=last
  end
  if gain_full_db < 0
    let ugf1 = 0
    let ph1 = 0
  else
    meas ac ugf1 when tdb1=0 fall=last
    meas ac ph1 find tph1 when tdb1=0 fall=last
  end
  if ugf0 < 0 or ugf1 < 0
    echo "fe: no unity-gain crossing found with $passives passives, no figures"
    quit 1
  end
  let pm_noload_deg = 180 + ph0
  let pm_full_deg = 180 + ph1
  let ugf_noload_mhz = ugf0/1e6
  let ugf_full_mhz = ugf1/1e6
  let pm_pass = pm_noload_deg
  if pm_full_deg < pm_noload_deg
    let pm_pass = pm_full_deg
  end
  print gain_noload_db gain_full_db ugf_noload_mhz ugf_full_mhz pm_noload_deg pm_full_deg

  if $pass = 0
    let phase_margin_deg = pm_pass
    print phase_margin_deg
    set pm_passives = $&pm_pass

* supply ripple at 20 MHz, loop closed, own passives
* VDDF feeds the phase path and must hold 3.4 mV for the 25 mV peak that the ripple bench
* puts on VDD. VDD2 sets the target, so at full load VDDF follows about half of its ripple.
    alter @vsup1[acmag] = 1
    ac lin 1 20meg 20meg
    set pr1 = $curplot
    alter @vsup1[acmag] = 0
    alter @vsup2[acmag] = 1
    ac lin 1 20meg 20meg
    set pr2 = $curplot
    alter @vsup2[acmag] = 0
    let vdd_gain = max(mag({$pr1}.v(vddf0)), mag({$pr1}.v(vddf1)))
    let vdd2_gain_noload = mag({$pr2}.v(vddf0))
    let vdd2_gain_full = mag({$pr2}.v(vddf1))
    let vddf_ripple_mv = 25*vdd_gain
    let vdd_rejection_db = -db(vdd_gain)
    print vdd2_gain_noload vdd2_gain_full vddf_ripple_mv
    print vdd_rejection_db
  else
    let pm_least = $pm_passives
    if pm_pass < pm_least
      let pm_least = pm_pass
    end
    set pm_passives = $&pm_least
  end
end

let check_passives_ratio = $rk_wcs/$rk_bcs
print check_passives_ratio
if abs(check_passives_ratio/(286/234) - 1) > 0.02
  echo "fe: the passives did not move to their corners, no figures"
  quit 1
end
let phase_margin_passives_deg = $pm_passives
print phase_margin_passives_deg
.endc
.end
