Benches and CPU time
====================

Every bench is a plain ngspice deck in benches/, run by ``signoff run`` at each corner the
rows ask for, one ngspice thread a run. The whole core has 3,163 lv devices (the stress
probes count them) plus 78 kit buffers on the control lines. The output array is
simulated from its extraction with each device's fingers merged, 225 devices with 974
capacitors, where Magic's own netlist has 1,502 devices; the array alone with its drivers
then costs about what its schematic did. A nanosecond of the whole core costs about 55 to
65 s of CPU at tt.

The times below are ngspice's "Total analysis time" of each run in the clean-clone CI run
of commit 8bdbadd on this machine (8 cores, gear at the default tolerance with KLU), where
``make test`` took 91 minutes and ended SIGNOFF FAIL, because the pending list of that commit
missed the rows that it now met (the list has been matched to the run since). Eight runs
share the cores, so these are close to wall time under load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - ns
     - Runs
     - s a run
     - CPU min in all
   * - pa
     - quiet start, s0a31b0, four stress codes, mid-pulse enable change, sector change
     - 11.5
     - 7
     - 1,013 to 1,174
     - 126
   * - phase
     - front end and 31 steering gates with their loads, eight sectors of 4 1/8 periods,
       pre-run over one sector for VDDF
     - 13.75 plus 3.44
     - 3 + 8
     - 587 to 694
     - 115
   * - ripple
     - s0a31b0 with 50 mV at 20 MHz on VDD, half-period fit
     - 28
     - 3
     - 1,267 to 1,438
     - 68
   * - count
     - counts 0 to 31 in 8 steps on phiA
     - 20.3
     - 1
     - 975
     - 16
   * - function
     - decoder in d_cosim, reset then two codes
     - 17.1
     - 3
     - 968 to 1,318
     - 58
   * - startup
     - 1 us 2:1 ramp, phases stopped, then 22.5 ns running and stopped again
     - 1,142.5
     - 3
     - 1,266 to 1,651
     - 73
   * - fe
     - regulator alone, .ac loop gain at no load and full load, VDD and VDD2 rejection
     - (ac)
     - 6
     - seconds
     - 0
   * - supply
     - package and decoupling with the core as current sources
     - 76
     - 3
     - seconds
     - 0
   * - array (pa_array configuration)
     - extracted array with 31 level shifters and driver pairs, s0a31b0
     - 3.5
     - 3
     - 450 to 750 of wall time (these logs print no total)
     - about 30
   * - fault mux_input_slip
     - phase bench at the three corners on a copy with the slip
     - 13.75 plus 3.44
     - 3
     - 682 to 809
     - 37

The pa_array configuration (DRC, LVS, extraction, the array bench and the layout fault)
now runs on two cores beside the core's configuration. The whole core's specification
check took 72 minutes (4,349 s) and the planted fault 18 minutes (1,085 s) after it. The new gate drive (seven-stage low chains and wider
level-shifter stages, with faster edges) made a pa run about 1.7 times longer, and the
longer sectors of the phase bench made its runs about 1.4 times longer, so the whole run
is further over the 60-minute aim than before (review case K5). Each bench's time limit
in signoff/pawcap.toml is set near three times its run under load (pa 55, phase 40 minutes).

The first cut's whole run (commit 68b6611, reltol=1e-4) took 67 minutes for the
specification check on the machine of that time, with 445 to 729 s a pa run.

Five benches serve design work and no row: ``sim`` (one code, 4.2 ns), ``power`` (the same
code with each block's power probed), ``frontend`` (the front end at sector 0 for 3 ns,
about 4 minutes), ``preset`` (one cell's level-shifter preset through power-up, release and
re-arm, under a minute) and ``settled`` (80 ns, about 90 CPU minutes). ``signoff run`` runs none
of them.

Simulator options
-----------------

This machine (2.0 GHz Xeon, 8 cores) runs the benches 1.6 to 2.6 times slower than the
machine of the first cut's run. A clean-clone run of commit b1df475 with ``reltol=1e-4 method=gear`` was
stopped after 41 minutes, when its pa, startup and phase runs were done and the function
runs had not started, because at that pace the whole CI would have taken about 140
minutes. The options are now ``method=gear klu`` (the default tolerance and the KLU
solver). The table compares the two runs, on the
same circuits and decks, where both gave figures. Every figure in it is from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - reltol=1e-4
     - default, KLU
   * - pa, tt
     - CPU s
     - 1,169
     - 613
   * - pa, tt
     - pout_dbm, efficiency_pct, ptotal_mw
     - 16.905, 20.44, 239.9
     - 16.890, 20.40, 239.5
   * - pa, tt
     - vgate_max_v, vds_max_v
     - 1.5089, 1.9524
     - 1.5078, 1.9524
   * - pa, tt, -40 C
     - vgate_max_v, vds_max_v
     - 1.4905, 1.9879
     - 1.4875, 1.9853
   * - pa, fast, -40 C
     - pout_dbm, efficiency_pct
     - 18.198, 18.95
     - 18.193, 18.93
   * - pa, fast, -40 C
     - vgate_max_v, vds_max_v, excursion at s0a16b15
     - 1.8023, 2.4575, 0.481
     - 1.7864, 2.4316, 0.465
   * - pa, fast, 85 C
     - vgate_max_v, vds_max_v
     - 1.6993, 2.3232
     - 1.6921, 2.3148
   * - startup, tt
     - CPU s
     - 1,311
     - 804
   * - startup, tt
     - static_ma, vgate_max_v, vds_max_v
     - 1.2565, 1.4451, 1.9282
     - 1.2572, 1.4453, 1.9041
   * - phase, tt
     - CPU s
     - 744
     - 450
   * - phase, tt
     - step_error_deg, lag of phiA in sector 3
     - 1.358, 177.04
     - 1.008, 178.99
   * - phase, fast
     - step_error_deg
     - 1.236
     - 1.141
   * - function, tt and fast (single-bench runs against the CI run)
     - code_error_lsb
     - 0.658, 0.378
     - 0.690, 0.371
   * - count, tt (first cut's run against the CI run)
     - inl_lsb
     - 0.17
     - 0.169
   * - ripple, tt and fast (first cut's run against the CI run)
     - sideband_dbc
     - -38.4, -32.0
     - -38.7, -31.9

Power and efficiency agree within 0.2% at tt and fast. Stress agrees within 3 mV at tt,
but at fast the peaks read up to 26 mV lower and the startup drain stress at tt 24 mV
lower. The phase bench moves by 0.35 degrees of step error and 2 degrees of absolute lag.
So the default tolerance does not meet the agreement asked of it (1% on every figure,
5 mV on stress), and it reads stress and phase errors on the optimistic side. It is kept
because CI must finish within 120 minutes on this machine. Every row it touches that way
is unmet today, and no row counts as met on it while its figure lies within those
differences of its limit. The choice stays open in the pending list. At slow, -40 C the
pa bench now passes its operating point (7.5 dBm, the front end still loses pulses),
where the tight run failed it.

Crossed corners
---------------

The locked corners tie process, supply, temperature and passives together. Each block's
shortest bench was also run once, outside CI, at the crossings that the specification's
ranges allow, on the circuits of commit 0a773e1 (schematic, the array extracted): the
front end (``frontend``: sector 0 held, 31 loaded steering gates), the regulator (``fe``,
which runs at -40 and 85 C whatever the crossing's temperature), the decoupling
(``supply``) and the array with its level shifters and drivers (``array``, pa_array
configuration). Each run took a working copy whose slow corner was replaced by the
crossing, with VDD2 = 2 VDD.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty of phiA, phiB (%)
     - fe phase margin, -40 / 85 C (deg)
     - VDD2 ring (mV)
     - Array power (dBm), efficiency (%)
   * - ss, -40 C, 1.32 V, wcs passives
     - 49.2, 50.0
     - 63.0 / 80.3
     - 48.8
     - 17.8, 22.5
   * - ff, 85 C, 1.08 V, bcs passives
     - 49.8, 50.5
     - 66.6 / 76.3
     - 37.6
     - 16.4, 22.7
   * - ss, -40 C, 1.08 V, bcs passives
     - 49.7, 48.7
     - 85.4 / 98.0
     - 38.7
     - 15.4, 22.3
   * - ff, 85 C, 1.32 V, wcs passives
     - 48.8, 48.7
     - 44.6 / 59.2
     - 47.6
     - 17.8, 20.8

Every front end passes every pulse within 45 to 55%, and the VDD2 ring stays under 50 mV.
Two figures sit at or past their rows. The regulator's full-load loop has 44.6 degrees of
margin at ff with wcs passives and -40 C (limit 45): its unity gain rises to 65 MHz there.
That case stays on the pending list. The array at ss with bcs passives gives 15.4 dBm
with Mp1's gate low for only 39% of the period, so the high side has the least margin at
that crossing.

Efficiency reading
------------------

The package inductance and the 3 nF decoupling ring for tens of ns after the array
starts, so the pin power over the pa bench's window (2.5 to 4.17 ns) is not the
amplifier's power. The pa bench opens the core, so that ngspice's ``.probe i(xdecap)``
gives the decoupling's own terminal currents, and it takes what the decoupling draws or
returns out of each pin's power. The package's 50 mohm is added at the average current of
the rest of the core. A pin that returns power counts as zero.

The settled bench (``make settled``) runs s0a31b0 for 80 ns and reads both the window and
the settled supply (source voltage times average current, 40 to 80 ns, where the VDD2 ring
is under 0.1 mV against a 40 mV first droop). It was run once at tt and once at fast on the
circuit of commit 8108efb (schematic array with estimated wire loads, the first-cut front
end), and the figures below were computed from that run's waveforms with the formulas that
the deck now holds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Window: out, P_VDD, P_VDD2 (mW), efficiency
     - Settled: out, P_VDD, P_VDD2 (mW), efficiency
     - Agreement
   * - tt
     - 48.8, -14.9, 263.0, 18.57%
     - 50.1, -17.8, 271.1, 18.48%
     - 0.5% of the figure
   * - fast
     - 65.5, -22.1, 358.9, 18.26%
     - 66.2, -24.2, 358.6, 18.46%
     - 1.1% of the figure

Both agree within the 2% asked of the reading. The window reads the output 0.1 dB low at tt,
because VDD2 at the core is still 10 to 30 mV down, and the supply power 3% low. The
correction used before (the stacks' charge change as C dV) read 20.4% at tt on the same
circuit, so it was about 10% optimistic. The VDD pin returns 15 to 24 mW in every run.

Ripple reading
--------------

The ripple bench runs s0a31b0 on the whole core with 25 mV peak of 20 MHz on the VDD pin,
at the source ahead of the package. The package and the decoupling settle for tens of ns
after the array starts, longer than any window we can afford, and one run cannot tell
that settling from the ripple. The deck therefore runs twice, once with the ripple as
given and once, after ``alterparam`` and ``reset``, with its sign reversed. Both runs
settle alike. For each carrier period of the window the measurement takes the output
phasor of both runs and forms half the log of their ratio. Its real part is the relative
AM and its imaginary part the PM in radians, and whatever scales or turns both runs alike
drops out, as does every even-order term of the ripple. A constant and the 20 MHz cosine
and sine are fitted to each part. The constant takes up a fixed gain or phase difference
between the two runs' time steps (0.005 rad in the tt null run below). The sidebands are
(AM + j PM)/2 above the carrier and (AM* + j PM*)/2 below it, with AM and PM as phasors.

The measurement also fits the 20 MHz part of the VDD pin in both runs, and it fails
unless the first run carries the deck's ripple and the second its negative within 2%.
A pair whose sign did not reverse would cancel the ripple as well and read as a clean
supply.

The ripple starts at its peak (a cosine), so that the operating point leaves the
decoupling charged as the ripple's steady state would. A first version started it at
zero (a sine), and the package's ring at that onset reversed with the ripple. Its figure
at tt then moved from -26.6 to -23.4, -24.6 and -28.1 dBc as the window's end moved from
10.5 to 15.5, 20.5 and 28 ns.

Null runs
~~~~~~~~~

Without ripple the two runs of the pair are the same simulation and cancel exactly, so
the fit reads zero and gives no dB figure at all. That null shows nothing. The null runs
below run the pair without ripple and cap the second run's steps at 4 ps instead of
5 ps (``make ripple NULL=1 CORNER=...``), so that the two runs take different time points
and the pair reads the solver's own noise. Beside it stands what the single-run fit of
commit a9ceb04 (a constant, a slope, cosine and sine on the first run alone) reads from
the same run. Every run is ``signoff sim`` with the deck's options (gear, default
tolerance, KLU), the array extracted and every other block schematic, at the corner's own
supply and temperature, on the working copy of commit d2125d4. The tt null run and the
sine-start run used commit 1fa4add, whose deck differs only in the ripple's phase and in
the plot names that its meta file carried (taken out by hand before the reading).

.. list-table::
   :header-rows: 1

   * - Corner, run length
     - Window (ns)
     - Pair: upper, lower (dBc)
     - Single run (dBc)
     - CPU s, first and second run
   * - tt, 15.5 ns
     - 3 to 10.5
     - -56.4, -56.6
     - +5.6
     - 988, 1,058
   * - tt, 15.5 ns
     - 3 to 15.5
     - -73.4, -74.1
     - -17.4
     -
   * - slow, 10.5 ns
     - 3 to 10.5
     - -50.1, -59.2
     - +8.8
     - 684, 796
   * - fast, 10.5 ns
     - 3 to 10.5
     - -60.7, -61.1
     - +2.4
     - 775, 737

At slow the two runs' amplitudes differ by a drift that falls from 0.14% to 0.08% over
the window while the carrier still rises, so the floor there (-50.1 dBc) sits exactly at
20 dB under the row and no lower. The single-run fit cannot separate the drift from the
ripple at all over these windows. Over the old window (3 to 28 ns) it read -25.3 dBc at
tt without ripple on an earlier circuit (Design failures, Ripple bench reading its own
settling).

Sidebands
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner, run length
     - Window (ns)
     - Upper, lower (dBc)
     - Carrier (V)
     - ripple_sideband (limit -30 dBc)
     - CPU s, first and second run
   * - tt, 15.5 ns
     - 3 to 10.5
     - -26.4, -27.8
     - 2.315
     - -26.4, missed
     - 1,027, 1,031
   * - tt, 15.5 ns
     - 3 to 15.5
     - -27.2, -27.0
     - 2.315
     - -27.0, missed
     -
   * - slow, 10.5 ns
     - 3 to 10.5
     - -20.6, -22.5
     - 1.779
     - -20.6, missed
     - 665, 664
   * - fast, 10.5 ns
     - 3 to 10.5
     - -32.7, -33.8
     - 2.622
     - -32.7, met
     - 723, 694

At tt the PM is about 0.067 rad peak (4.4 ps) and the AM about 0.8% early in the window,
at slow 0.12 rad (7.8 ps) and 4%, and at fast 0.034 rad and 0.3%. The PM follows the
ripple's cosine closely, but the AM still grows over the first 2 ns of the window and then
decays, so it is not yet in its steady state.

With half the ripple (12.5 mV peak, tt, an 8 ns pair, window 3 to 8 ns, 550 and 568 CPU s)
the sidebands read -33.1 and -40.8 dBc, against -27.3 and -35.8 dBc from the full ripple
over the same window. The larger sideband falls by 5.8 dB and the smaller by 5.0 dB,
against 6.0 dB for a linear response, so what is read is the ripple's response. The short
window leaves the smaller sideband less certain.

Window and CPU time
~~~~~~~~~~~~~~~~~~~

The bench runs 10.5 ns (window 3 to 10.5 ns). The pair took 1,329 CPU s at slow and
1,417 at fast, close to the single 28 ns run it replaces (1,267 to 1,438 s). No window up to 15.5 ns settles the
figure to 0.1 dB. From the tt run above, the windows ending at 8, 10.5, 13 and 15.5 ns
read -27.3, -26.4, -26.2 and -27.0 dBc, and a fit without the constant reads -30.0,
-29.9, -29.3 and -28.9 dBc. The spread comes from the AM's own onset inside the core,
which the pair keeps, because it reverses with the ripple. The figure is therefore good
to about 1 dB, and the row is missed at tt by more than that. A full ripple period
(about 53 ns a run) would take the onset out of the fit, at about five times the CPU.
