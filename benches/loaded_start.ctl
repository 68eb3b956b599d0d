* regulator start at its settled state
* VDDF takes tens of ns to settle after the phases start, and at slow the output stage's
* efficiency moves by about 0.05 points a millivolt of VDDF, so the window must start where
* VDDF settles. A pre-run measures the front end's average load over two periods once every
* path toggles, and the settled VDDF and follower gate at that load are taken between those
* of the two regulator copies in spice/bench/fe_start.spice. The main run starts there, VDDF
* less the charge that the front end does not draw while the first edges travel through it,
* which would otherwise land on the 2.3 nF inside fe_supply.
tran 1p 1.6667n 0 5p
let load = -(i(xfe:vddf) + i(xfe:sense))
meas tran iavg avg load from=0.8333e-9 to=1.6667e-9
meas tran qload integ load from=0 to=0.8333e-9
let vmiss = (iavg*0.8333e-9 - qload)/2.3e-9
let share = (iavg/iload_fit - 0.9)/0.2
let vstart = v(vddf_low)[0] + share*(v(vddf_high)[0] - v(vddf_low)[0]) - vmiss
let gstart = v(xfelow.gate)[0] + share*(v(xfehigh.gate)[0] - v(xfelow.gate)[0])
print iavg vmiss share vstart gstart

* A load far outside the copies' pair, or a start more than 20 mV from the fit, means a
* false operating point, a front end that does not run, or a fit in spice/bench/loaded.spice
* that no longer matches the regulator.
if share < -0.5 or share > 1.5 or abs(vstart - vddf0) > 0.02
  echo "loaded start: load $&iavg A, VDDF $&vstart V, outside the copies' range or off the fit, no figures"
  quit 1
end
alterparam vddf0=$&vstart
alterparam gate0=$&gstart
reset
