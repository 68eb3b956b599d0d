Benches and CPU time
====================

Every bench is a plain ngspice deck in benches/, run by ``signoff run`` at each corner the
rows ask for, one ngspice thread a run. The whole core has 3,163 lv devices (the stress
probes count them) plus 78 kit buffers on the control lines. The output array is
simulated from its extraction with each device's fingers merged, 225 devices with 974
capacitors, where Magic's own netlist has 1,502 devices; the array alone with its drivers
then costs about what its schematic did. A nanosecond of the whole core costs about 55 to
65 s of CPU at tt.

The times below are ngspice's "Total analysis time" of each run in two clean-clone CI runs
(gear with KLU at the default tolerance). The run of commit a15a3c8 was on an 8-core AMD
EPYC machine, where ``.ci/run`` took 36 minutes and ``make test`` 2,147 s (42 minutes and
2,519 s for commit d01162c, 46 minutes and 2,559 s for commit f3d33ff, on the same kind of
host). The run of commit 57fb2d5, whose circuit differs only by the array's substrate tie
columns, was on an 8-core 2.0 GHz Xeon, where ``.ci/run`` took 84 minutes and ``make test``
4,847 s, over the 60 minutes the whole run should keep to; each run took 2.0 to 2.3 times as
long there. Eight runs share the cores, so these are close to wall time under load. The CI
run of commit f6b5efb, on the same kind of Xeon, took 81 minutes, so the total depends on
the host as much as on the benches. The phase bench prints the time of its main
run only. The pa and settled benches print the time of all their runs, pre-run included,
and the ripple bench one time for each of its two halves.

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - ns
     - Runs
     - s a run, a15a3c8
     - CPU min in all, a15a3c8
     - s a run, 57fb2d5
     - CPU min in all, 57fb2d5

   * - pa
     - pre-run for the regulator's start, quiet start, s0a31b0, four stress codes in sector
       3, mid-pulse enable change, sector change 3 to 4
     - 1.67 plus 14.5
     - 7
     - 371 to 440
     - 48
     - 857 to 978
     - 109

   * - startup
     - 1 us 2:1 ramp, phases for 13 ns with every cell idle, 222 ns hold, 1 us ramp down
     - 2,400
     - 3
     - 390 to 440
     - 21
     - 862 to 1,004
     - 46

   * - phase
     - front end and 31 steering gates with their next stages, eight sectors of 4 1/8
       periods, pre-run over two sectors for VDDF
     - 13.75 plus 3.44
     - 3 + 8
     - 177 to 218 (main run)
     - 35 for the main runs, about 55 with the pre-runs (b39bb78)
     - 407 to 485 (main run, corners and samples)
     - 79 for the main runs

   * - ripple
     - s0a31b0 with 25 mV at 20 MHz on VDD, then the same with the ripple reversed
     - 2 x 10.5
     - 3
     - 515 to 548 for the pair (249 to 277 a half)
     - 27
     - 1,059 to 1,134 for the pair (518 to 573 a half)
     - 55

   * - count
     - counts 0 to 31 in 8 steps on phiA
     - 20.3
     - 1
     - 493
     - 8
     - 988
     - 16

   * - function
     - decoder in d_cosim, reset, s0a31b0, then s3a10b9
     - 20.45
     - 3
     - 568 to 738
     - 33
     - 1,195 to 1,583
     - 72

   * - fe, supply
     - regulator alone (.ac, with the run's passives, then at wcs and at bcs), package and decoupling with the core as current sources
     - 
     - 6 + 3
     - seconds
     - 0
     - seconds
     - 0

   * - array (pa_array configuration)
     - extracted array with 31 level shifters and driver pairs, s0a31b0
     - 3.5
     - 3
     - 172 to 205, 405 s for the configuration's spec check on two cores
     - 10
     - 396 to 481, 974 s for the configuration's spec check on two cores
     - 23

   * - fault mux_input_slip
     - phase bench at the three corners on a copy with the slip
     - 13.75 plus 3.44
     - 3
     - 170 to 200 (main run)
     - about 13 with the pre-runs
     - 386 to 448 (main run)
     - 21 for the main runs

   * - fault fe_decap_short
     - fe bench at the three corners and both temperatures on a copy with the smaller decap
     - 
     - 6
     - seconds
     - 0
     - seconds
     - 0

The specification check took 31 minutes (1,862 s) and the two planted faults 4 more (261
s) in the run of a15a3c8, and 70 minutes (4,183 s) and 10 more (598 s) in the run of 57fb2d5.
The pa bench's pre-run adds 1.67 ns to each pa run, about a tenth of its CPU (the deck's
first 4.2 ns took 145 to 180 s with it and 116 to 140 s without, in single runs at the six
corner and temperature points beside other jobs). The ripple bench
prints one time for each half (249 to 277 s in this run). The table of b39bb78 gave 317 to
365 s a run, the size of one half, so it most likely counted one of the two lines; that
run's logs were not kept, so this was not checked.

The jobs start in the order of the specification's rows, so the pa runs go first and the
function, count and ripple runs last. On the Xeon host the function runs set the end of
the run, and the schedule model below was made for that host. The model bench (its block
runs and five whole-core codes at three corners, about 45 CPU minutes there) and the
decoder bench and flow (a few minutes each) are still to come.

A schedule model that takes each job's measured time and shares 8 cores among the running
jobs gave 96 and 78 minutes for the CI runs of 60c3b13 and f6b5efb, which took 95 and 81.
Three changes were measured or reviewed then and not adopted (Design review, Z9 to Z11),
and they show where the remaining time lies on that host:

* The function bench spends 11 ns before its first code reading, because VDDF rises by 5
  to 8 mV while every cell is idle before code 1 arrives and the regulator takes 6 to 10 ns
  to bring it back (Function bench, A shorter run). A start at the code-1 loaded state with
  code 1 clocked in right after reset would need about 10.5 ns a run, if VDDF's error at
  the first reading stays under about 0.3 mV.
* The phase bench's pre-run is about a quarter of each of its 11 runs and of the fault's 3.
  Fitted constants read the same figures to the last digit, but need a check of each run's
  own average load against the constant (Z10) before they can replace it.
* The ripple pair runs its two halves one after the other. Run as two ngspice processes
  side by side, the same CPU would end sooner.

Each bench's time limit in signoff/pawcap.toml is near three times its run under load
(startup 60, pa 60, function 70, phase 30, ripple 75 minutes).

The first cut's whole run (commit 68b6611, reltol=1e-4) took 67 minutes for the
specification check on the machine of that time, with 445 to 729 s a pa run.

Six benches serve design work and no row: ``sim`` (one code, 4.2 ns), ``power`` (the same
code with each block's power probed), ``frontend`` (the front end at sector 0 for 3 ns,
about 4 minutes), ``preset`` (one cell's level-shifter preset through power-up, release and
re-arm, under a minute), ``mux`` (one mux with its driver and select buffers, about 2.5
minutes, section Mux deck) and ``settled`` (80 ns, 35 to 40 CPU minutes). ``signoff run`` runs none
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
shortest bench was also run once, outside CI, at the four crossings that the
specification's ranges allow, on working copies of commit 4b6dea0 (schematic, the array
extracted, default tolerance): the front end (``frontend``: sector 0 held, 31 loaded
steering gates), one mux with its driver and line (``mux``), one cell's preset through
power-up (``preset``), the regulator (``fe``, which runs at -40 and 85 C whatever the
crossing's temperature), the decoupling (``supply``) and the array with its level shifters
and drivers (``array``). Each run took a configuration whose corners were the crossings,
with VDD2 = 2 VDD and the hbt models at the passives' corner:

- ss, -40 C, 1.32 V, wcs passives (slow and cold at high supply)
- ff, 85 C, 1.08 V, bcs passives (fast and hot at low supply)
- ss, -40 C, 1.08 V, bcs passives (passives against transistors)
- ff, 85 C, 1.32 V, wcs passives (passives against transistors)

.. list-table:: Front end, mux and supplies at the crossings
   :header-rows: 1

   * - Crossing
     - Duty of phiA, phiB (%); OUTH swing (V)
     - Mux duty, line duty (%); select kick up, down (mV)
     - VDD2, VDD ring (mV)
     - Preset: Mp1 gate lowest while active (V)
   * - ss, -40 C, 1.32 V, wcs
     - 49.3, 49.7; 1.48
     - 48.0, 50.1 to 50.2; 81, 82
     - 48.8, 27.1
     - 1.29
   * - ff, 85 C, 1.08 V, bcs
     - 49.4, 49.1; 1.17
     - 49.0, 51.5; 64, 61
     - 37.6, 20.7
     - 1.06
   * - ss, -40 C, 1.08 V, bcs
     - 49.5, 49.3; 1.30
     - 48.9, 52.2; 62, 65
     - 38.7, 21.4
     - 1.94
   * - ff, 85 C, 1.32 V, wcs
     - 48.7, 48.0; 1.41
     - 48.3 to 48.4, 50.3 to 50.4; 79, 74
     - 47.6, 26.3
     - 1.30

.. list-table:: Array alone (array bench, s0a31b0, extracted array; the locked rows are runs of the same bench on the same working copy)
   :header-rows: 1

   * - Corner
     - Power (dBm)
     - Efficiency (%)
     - Mp1 gate low (%)
     - Gate, drain stress (V)
   * - ss, -40 C, 1.32 V, wcs
     - 17.77
     - 22.2
     - 51.7
     - 1.760, 2.034
   * - ff, 85 C, 1.08 V, bcs
     - 16.41
     - 22.5
     - 47.9
     - 1.476, 1.601
   * - ss, -40 C, 1.08 V, bcs
     - 16.00
     - 22.9
     - 56.1
     - 1.240, 1.645
   * - ff, 85 C, 1.32 V, wcs
     - 17.82
     - 20.4
     - 50.0
     - 1.797, 1.935
   * - slow (locked), -40 C
     - 15.49
     - 21.8
     - 58.1
     - 1.240, 1.687
   * - fast (locked), 85 C
     - 18.38
     - 22.1
     - 48.3
     - 1.889, 1.922
   * - fast (locked), -40 C
     - 18.51
     - 22.8
     - 48.6
     - 1.932, 1.940

Every front end passes every pulse within 45 to 55%, the muxes keep their duty within 48
to 52%, every preset releases and re-arms, the VDD2 ring stays under 50 mV, and the array
gives at least 16.0 dBm. Three results sit past a row or against the locked corners:

- The regulator's full-load loop had 41.0 degrees of margin at ff, wcs, 1.32 V, -40 C
  (row 45), against 49.5 at the locked fast corner. It is mended (below), and the fe bench
  keeps the case as a row.
- The array's drain stress is highest at ss, 1.32 V, -40 C: 2.034 V on the PMOS cascode
  ``xs1_xmp2``, against 1.940 V on the same device at fast, -40 C on the same bench. The
  cascode's mid-node rests near VDD + \|Vtp\|, and \|Vtp\| is largest at ss and cold. The
  drain row is already missed at the locked corners after three attempts, and the crossing
  is listed with it (signoff/pending, stress_drain).
- In the preset bench's one cell, fed by a bench phase through 100 ohm rather than by the
  phase driver, Mp1's gate falls only to 1.94 V while the cell is active at ss, 1.08 V, bcs,
  against 1.48 V at the locked slow corner and 1.18 V at tt. The frontend bench at the same
  crossing swings OUTH from 0.97 to 2.27 V, and the array bench's Mp1 gate is low for 56% of
  the period there, so the drive path works; the one-cell case is the slow duty margin
  already listed (slow-duty-margin), which the smaller bcs coupling capacitors make worse.
  Its cause in that deck is not traced.

Regulator at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop's unity gain at ff, wcs, 1.32 V, -40 C was only 6% above the locked fast corner's
(68.0 against 64.2 MHz), yet the margin was 8.5 degrees lower, so the loss lies in the
poles above the unity gain. The gate resistor and the amplifier's bias resistor are both
rppd, so wcs resistors lower the bias current of the mirrors and raise the gate pole's
resistance, while the pair's gain over the gate resistor stays about the same. These poles
were not traced one by one. The decap on VDDF sets the dominant pole and touches neither VDDF
nor the poles above, so it is the lever; it is now 2.3 nF (24,000 um^2 more than 2 nF).
Full-load unity gain (MHz) and the worse of no-load and full-load margin (deg), fe bench,
schematic: 2, 2.6 and 3 nF on working copies of commit 4b6dea0, run at each crossing, and
2.3 nF on working copies of commit e5c99ea, where the three locked corners' runs and their
wcs and bcs passes give five of the rows, and fast at 1.08 V and slow at 1.32 V the other
two:

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 nF, -40 C
     - 2 nF, 85 C
     - 2.3 nF, -40 C
     - 2.3 nF, 85 C
     - 2.6 nF, -40 C
     - 2.6 nF, 85 C
     - 3 nF, -40 C
     - 3 nF, 85 C
   * - tt
     - 47.0, 61.3
     - 25.2, 74.6
     - 41.3, 65.0
     - 22.1, 77.2
     - 36.9, 67.9
     - 19.6, 79.3
     - 32.2, 71.0
     - 17.1, 81.4
   * - slow
     - 26.0, 78.2
     - 13.1, 90.7
     - 22.7, 80.4
     - 11.4, 92.1
     - 20.1, 82.1
     - 10.1, 93.2
     - 17.5, 83.9
     - 8.8, 94.4
   * - fast
     - 64.2, 49.5
     - 39.1, 60.2
     - 57.0, 54.0
     - 34.5, 64.0
     - 51.2, 57.7
     - 30.8, 67.0
     - 45.0, 61.7
     - 26.9, 70.2
   * - ss, 1.32 V, wcs
     - 49.1, 59.7
     - 24.7, 76.0
     - 43.3, 63.5
     - 21.6, 78.6
     - 38.7, 66.6
     - 19.2, 80.5
     - 33.8, 69.8
     - 16.7, 82.6
   * - ff, 1.08 V, bcs
     - 41.0, 64.4
     - 24.6, 72.4
     - 36.0, 67.7
     - 21.6, 75.0
     - 32.1, 70.4
     - 19.2, 77.2
     - 28.0, 73.2
     - 16.7, 79.4
   * - ss, 1.08 V, bcs
     - 22.4, 83.6
     - 11.2, 95.6
     - 19.5, 85.3
     - 9.7, 96.7
     - 17.3, 86.7
     - 8.6, 97.5
     - 15.0, 88.0
     - 7.5, 98.4
   * - ff, 1.32 V, wcs
     - 68.0, 41.0
     - 42.3, 52.4
     - 60.8, 46.0
     - 37.5, 56.7
     - 54.9, 50.1
     - 33.6, 60.3
     - 48.6, 54.7
     - 29.5, 64.1

The no-load margin stays at 92.8 degrees or more everywhere, and VDDF's DC level does not
move (1.3323 V at fast, -40 C, full load, with each decap). 3 nF would leave 54.7 degrees,
but after power-up VDDF still creeps up to its no-load level at fast, and charging the
larger decap adds to the start-up bench's static current. A deck of the regulator alone at
no load, fast, 85 C, with the bench's 1 us ramp (schematic, run once, not kept) drew 0.615, 0.707 and
0.774 mA from VDD2 50 to 100 ns after the ramp with 2, 2.6 and 3 nF, and 0.518, 0.543 and
0.560 mA 250 to 300 ns after it. The start-up bench at fast read 0.975 mA with 3 nF (row 1
mA; 0.82 mA with 2 nF in the CI run of b39bb78). 2.3 nF is kept, the least of the values
tried that meets the crossing (45.96 degrees; 44.40 with 2.2 nF); more decap raises the
whole-circuit function error (Attempts at missed rows, Whole-circuit function). The fe bench keeps the crossing as a row: it
measures both loops three times, with the run's own passives and then with the kit's wcs and
bcs sheet and area values set by alterparam (cornerRES.lib and cornerCAP.lib), the
transistors and supply of the run kept. The first pass gives fe_stability and the supply
ripple, and the least margin of the three gives ``phase_margin_passives_deg`` (row
fe_passives, at least 45 degrees at -40 and 85 C). Every pass checks the injection against
the known loop, and the bench checks that the passives moved by reading the known loop's
rppd resistor in the two corner passes, whose ratio must be the kit's 286 to 234. At slow
and fast one corner pass repeats the run's own passives, which costs seconds. The crossings with the supply at the other end (ss at 1.32 V, ff at 1.08 V) keep 64.6
degrees or more and are not in the row. The fe bench takes its full load from VDD alone, so
at ff and 1.08 V it loads the regulator with the slow corner's 14.6 mA, and the real load
there was not measured. The planted fault fe_decap_short puts the decap back to 2 nF, which
the row fe_passives catches (40.96 degrees at fast, -40 C) and fe_stability does not (49.5).
The decap's costs at the locked corners (static current, efficiency, the function row) are
counted in Attempts at missed rows, Regulator margin with the passives crossed.

Efficiency reading
------------------

The package inductance and the decoupling stacks ring for tens of ns after the array
starts, and VDDF takes as long to settle, so the pin power over the pa bench's window (2.5
to 4.17 ns) is not the amplifier's power. The pa bench opens the core, so that ngspice's
``.probe`` gives the terminal currents of the decoupling block and of the regulator. It
takes what the stacks draw or return out of each pin's power, and adds the package's 50
mohm at the average current of the rest of the core. It also counts the charge that the
2 nF inside fe_supply gives up, at VDD2, because once VDDF has settled the follower carries
all of the front end's current from VDD2. A copy of that decoupling device, driven from VDDF
by an E source (spice/bench/fe_decap_copy.spice), gives the current. A pin that returns
power counts as zero. These lines sit in benches/peak_window.ctl, which the settled bench
includes as well.

The bench starts where VDDF settles. A pre-run of 1.67 ns measures the front end's average
load over its second and third periods (15.9 to 16.0 mA at slow, 19.3 mA at tt, 21.9 to 22.2
mA at fast in the CI run of b39bb78).
Two copies of the regulator beside the core, fed from the bench's sources and loaded by DC
currents 10% either side of a fit of that load against VDD (spice/bench/fe_start.spice),
give the settled VDDF and follower gate at two loads in the initial operating point, and the
start is taken between them. The main run starts there, VDDF less the charge that the front
end does not draw while the first edges travel through it, as in the phase bench
(benches/loaded_start.ctl). The copies are used because a plain operating point of the
whole core with the load as a DC current does not converge at every corner (it failed at
slow, -40 C), while the transient's initial point, with the core's .ic lines, does. On the
present circuit VDDF then moves by 1.1 and 2.4 mV in the window at slow and by 3.0 to 7.7 mV
at tt and fast, and the copy of the 2 nF counts that charge (2.6 to 25 mW), all in the CI
run of b39bb78.

The settled bench (``make settled``) runs s0a31b0 for 80 ns and reads the settled supply
(source voltage times average current over 40 to 80 ns, where the VDD2 ring is under 0.1 mV
and VDDF moves by less than 0.1 mV). The table compares it with the pa bench's window. The
circuit of commit 79ae92a was read with the old start (the VDD fit of the start-up bench's
levels, without the pre-run) and the charge of the 2 nF counted, the present circuit with
the pre-run. All runs are single runs on working copies, default tolerance, schematic with
the array extracted. The settled runs of the present circuit were made before the pre-run
was added, which changes nothing that they read over 40 to 80 ns.

.. list-table::
   :header-rows: 1

   * - Circuit, corner
     - pa window (%)
     - Settled (%)
     - Settled VDDF (V)
     - Window against settled
   * - 79ae92a, slow, -40 C
     - 18.25
     - 17.94
     - 1.043
     - +1.7%
   * - 79ae92a, slow, 85 C
     - 17.36
     - 16.84
     - 1.030
     - +3.1%
   * - 79ae92a, fast, 85 C
     - 18.11
     - 18.19
     - 1.325
     - -0.4%
   * - present, slow, -40 C
     - 18.09
     - 18.43
     - 1.049
     - -1.9%
   * - present, slow, 85 C
     - 17.35
     - 17.80
     - 1.046
     - -2.5%
   * - present, tt, -40 C
     - 19.06
     - 19.27
     - 1.193
     - -1.1%
   * - present, tt, 85 C
     - 18.52
     - 18.67
     - 1.197
     - -0.8%
   * - present, fast, -40 C
     - 18.65
     - 18.73
     - 1.330
     - -0.4%
   * - present, fast, 85 C
     - 18.02
     - 18.13
     - 1.337
     - -0.6%

On the present bench the circuit of 79ae92a reads 17.98 and 16.68% at slow, -40 and 85 C,
close to its settled 17.94 and 16.84%. With the old start the window read high at slow, because VDDF started 13 to 21 mV
above its settled level and the slow front end's duty depends on it (Design failures,
Efficiency read before VDDF had settled). With the pre-run the window reads low at every
corner, by up to 2.5% at slow, 85 C, which is over the 2% asked of the reading. A run of the
pa deck's first 16 ns at slow, 85 C, read period by period, shows why. The window opens
2.2 ns after the code starts, in the package's first droop (VDD2 at the core averages 2.143
V there against 2.156 V settled), and the output is still 3 to 7% under its settled 33.8 mW,
rising as the level shifters' presets release (review X3). From about 6 ns
on it stays within 0.5%. A window 3.3 ns later would read within about 0.5% of the settled
run, at about a quarter more CPU a pa run. The reading errs on the low side, so no row is
met on it that the settled run misses, and the later window is listed.

The settled runs took 1,990 to 2,390 s of CPU each, with up to eight runs sharing the cores.

Phase bench
-----------

The phase bench holds the front end alone: the regulator, both muxes and drivers, the SEL
sequence through kit buffers and all 31 steering gates at the code s?a16b15 (cells 1 to 16
on phiA, 17 to 31 on phiB). The PH sources step through sectors 0 to 7, four and an eighth
carrier periods each, and the phase is read over the last period of each sector against
PH0. The output sums the cells, so phiA is read as the mean of steering outputs 1 to 16 and
phiB as the mean of 17 to 31. The bench used to read one gate on each path (out16 and
out31), which let a single steering gate's offset reach the step error undivided. The
steps aa, bb and ab and their worst error against 45 degrees follow from those two lags as
before (scripts/measure.tcl). The duty rows are read at every one of the 31 outputs in
every sector, from the rising and falling crossings of VDDF/2, and the smallest and largest
go to duty_min_pct and duty_max_pct.

Each steering output is loaded with what it drives in the cell: the level shifter's input
stage and the low driver's first stage, each with the gates of the stage behind it as MOS
capacitors, and 3 fF of wire (about 20 um of metal 2, an estimate). The rest of the level
shifter and low driver no longer runs. The pre-run that sets the VDDF start is kept,
because the load on VDDF is unchanged and the regulator still needs about 8 ns to settle.

The pre-run takes about a quarter of each phase run. A trial replaced it with the load and
first-periods charge fitted against VDD from the pre-runs of the CI run of 60c3b13 (15.59,
18.92 and 21.80 mA; 5.43, 10.06 and 14.97 pC at slow, tt and fast), keeping each run's own
operating point for the regulator. On the working copy of commit fe812b5 it read the same
figures as the CI run to the last printed digit at every corner (1.75027, 1.27029 and
1.11585 degrees, duty unchanged) and started VDDF within 1 uV of the pre-run's start, in
342 and 361 s at tt and slow. Its mismatch samples were not finished. It was not adopted,
because fixed constants would keep the old load through any change to the front end or
its loads, the planted mux fault included (Design review, Z10).
The wave file also carries out16, out31 and the mux and driver outputs, so a run can be
read at each point of the path.

Before the lighter load was adopted, both loads were run at tt without the wire (working
copy on commit a9ceb04, schematic, default tolerance with KLU, one run of each while the
machine was fully loaded):

.. list-table::
   :header-rows: 1

   * - Load
     - step_error_deg
     - lag of phiA, phiB in sector 0 (deg)
     - duty of out16, out31 (%)
     - CPU s
   * - 31 level shifters and low drivers
     - 1.229
     - 60.28, 104.80
     - 50.48 to 50.70, 50.25 to 50.44
     - 729
   * - next stages only
     - 1.204
     - 60.87, 105.18
     - 50.47 to 50.65, 50.15 to 50.36
     - 457

The aa and bb steps agree within 0.03 degrees and the ab steps within 0.22, the lags move
by 0.4 to 0.6 degrees together, and the duty agrees within 0.1 points. That run also showed
why the duty is now read from crossings. The old reading took the mean of a thresholded
wave, which is only as fine as the time step, and it gave 51.97% in sector 1 on the full
load against 50.29% on the light one, where the crossings of the two runs agree. The 3 fF of wire moves the lags
by about 3.6 degrees and the step error from 1.204 to 1.270 degrees at tt. The slow
comparison was not run.

The table gives the mended bench at the circuit of commit a9ceb04 (working copy with the
bench changes, schematic, default tolerance with KLU). The samples are the CI draw
(``--samples 8``, no seed) at tt, 27 C. The single-gate reading is taken from out16 and
out31 of the same run, so the two columns differ only in how the outputs are read.

.. list-table::
   :header-rows: 1

   * - Run
     - step_error_deg, summed
     - single gates
     - duty min / max (%)
     - CPU s
   * - tt, 27 C
     - 1.270
     - 1.270
     - 49.91 / 50.39
     - 433
   * - slow, -40 C
     - 1.750
     - 1.750
     - 49.83 / 51.71
     - 463
   * - fast, 85 C
     - 1.116
     - 1.116
     - 49.31 / 49.58
     - 583
   * - samples 1 to 8
     - 2.22, 4.65, 1.90, 2.08, 3.92, 3.27, 3.61, 1.88
     - 2.44, 4.51, 3.17, 2.84, 3.00, 2.39, 4.37, 2.54
     - 47.99 to 49.67 / 50.95 to 52.26
     - 456 to 541

Sample 2 misses the row on both readings, and samples 5 and 7 come within 0.4 degrees of
it. These samples are not the draws of the old bench: the kit draws mismatch per device in
netlist order, so the lighter loads give every steering gate another draw, while the muxes
and drivers, which come first, keep theirs. The old bench read 6.85 degrees (sample 2) and
5.39 (sample 7) from single gates. The same gates now read 4.51 and 4.37, and the sums 4.65
and 3.61.

The wave file locates the offset. Over the eight samples the drivers add a constant A-B
offset of -0.7 to +3.7 degrees (2.1 degrees rms, about 2.4 ps) beside their nominal 0.4.
The muxes add a sector-dependent part that spreads the ab steps over 2.5 to 4.1 degrees
(1.7 nominal), and the summed steering gates move them by 0.5 degrees at most. In sample
2 the drivers give 3.7 degrees of the ab offset in every sector, and the muxes the growth
of about 1.9 degrees from sector 0 to 7.

The deck sets its own tolerance from the parameter ``reltol`` (default 1e-3, ngspice's own),
so ``signoff sim ... phase --at reltol=1e-4`` runs the same deck tighter. At tt the tight
run (478 s of CPU) read a step error of 1.2706 degrees against 1.2703, lags within 0.02
degrees and duty within 0.001 points, with the same 4,093 time points: the phase edges'
breakpoints, not the tolerance, set the time step. At slow and fast the tight runs (working
copy of commit 3330099, the phase bench unchanged since 60c3b13; 649 and 567 s of CPU)
read 1.7499 and 1.1229 degrees against 1.7503 and 1.1159 in the CI run of 60c3b13, and
duty within 0.05 points (49.81 to 51.67% at slow, 49.31 to 49.58% at fast). The largest
difference is 0.007 degrees. Sample 5 (3.92 degrees) was not run tight, and it lies 0.08
degrees under the limit, ten times that difference, so no verdict of the phase bench hangs
on the tolerance.

Function bench
--------------

The function bench runs the whole circuit with its decoder in d_cosim, the package, the
decoupling and the match. It holds s0a31b0 from the first clock edge (1.25 ns) and
s3a10b9 from the second (13.75 ns), so the second code has cells on both phases and 12
idle cells (20 to 31), where the old second code (s3a10b25, clipped to b = 21) switched
every cell. The gain is set by the first code, and the figure is the larger of the idle
window's output and the second code's phasor error, in LSB. The measurement fails if the
second code leaves no cell idle.

At slow the old bench read 8.99 LSB (CI) and the new code 5.19 LSB on the old window,
which opened 2.5 ns after the edge. Period by period, the output at slow starts to move
0.5 ns after the edge, passes within 4 LSB of zero at 15.6 to 16.0 ns on its way from
31 LSB at 0 degrees to 17.6 LSB at -156 degrees, and reaches the new amplitude only at
about 16.8 ns. The window read the step, so the bench was at fault, and code 2 is now read
5.8 ns after its edge (19.58 to 20.42 ns, run to 20.45 ns).

.. list-table::
   :header-rows: 1

   * - Run (working copy on commit a9ceb04, array extracted, rest schematic)
     - code_error_lsb
     - error_idle_lsb
     - CPU s
   * - slow, -40 C
     - 3.70
     - 0.000
     - 1,713
   * - tt, 27 C
     - 1.20
     - 0.000
     - 1,864
   * - fast, 85 C
     - not run
     -
     -

The clean-clone CI run of commit 60c3b13 read the same at tt and slow and 0.83 LSB at
fast. In both runs the second code's amplitude is within 1.5% of the code law, and the error
is in its angle, 3.9 degrees past the law at tt (-160.1 against -156.3 in the window) and
12.2 degrees at slow (-168.4). The row is missed at tt and slow.

To see whether the window still reads settling, we ran the same deck to 25.45 ns with more
nodes saved (working copy of commit 3330099, tt 27 C and slow -40 C). The figures in the
window did not change (1.203 and 3.702 LSB). Code 2 reaches its new amplitude within 3.5 ns
of its edge, and after that its angle only swings with the ring of the package and
decoupling, by about 0.6 degrees at tt and 2 degrees at slow either side of its mean. Read
period by period from 16.7 to 25.4 ns, the error stays between 1.15 and 1.53 LSB at tt and
between 3.4 and 4.5 LSB at slow, so the window is late enough and the error is the
circuit's own. Where the angle is lost is given in Attempts at missed rows, Whole-circuit
function. The 25.45 ns runs took 2,083 s (tt) and 1,726 s (slow) of CPU.

A shorter run
~~~~~~~~~~~~~

The first code is read 11 ns after the array starts. We tried a 12.95 ns run that starts
the package and decoupling in their code-1 state, so that code 1 could be read at 5 ns. The
trial changed the deck as follows, and was not adopted.

* A bench-only current source on each supply pin (``vdd_pin``, ``vdd2_pin``) took the
  code-1 current less what the core drew, until 3.3 ns, and faded to zero by 3.8 ns. The
  code-1 currents were those the 25.45 ns runs read (VDD2 121.1 mA at tt and 86.6 mA at
  slow, VDD -11.1 and -3.8 mA), fitted against VDD. The package inductors therefore carried
  their loaded current from the operating point on, and the core's supply pins held their
  loaded voltage while the array started.
* VDDF and the follower gate started at the code-1 values of the same runs (1.1846 V at tt,
  1.0423 V at slow, the gate 0.87 V above), in place of the start-up bench's values.
* The clock rose at 1.25 and 6.25 ns and the inputs changed at 3.75 ns. Code 1 was read at
  5.0 to 5.83 ns and code 2 5.8 ns after its edge, as in the full run.

The package ring was gone at tt and slow (VDD2 at the core stayed within 1.5 mV until the
array ran). At fast the fit overstated the VDD2 current by about 10 mA (145 mA read against
155.6), which left a step of 4 mV when the sources faded. But the figure moved at every
corner by far more than the ring had moved it.

.. list-table::
   :header-rows: 1

   * - Corner
     - 20.45 ns, code_error_lsb
     - 20.45 ns, CPU s
     - 12.95 ns, code_error_lsb
     - 12.95 ns, CPU s
   * - tt, 27 C
     - 1.20
     - 1,294 to 1,712 (CI), 2,083 (to 25.45 ns)
     - 2.17
     - 1,091
   * - slow, -40 C
     - 3.70
     - 1,294 to 1,712 (CI), 1,726 (to 25.45 ns)
     - 6.10
     - 888
   * - fast, 85 C
     - 0.83 (0.835 in the trial's reference run)
     - 1,294 to 1,712 (CI), 1,425
     - 1.34
     - 941

The reason is the front-end regulator, not the package. Before the first code reaches the
array (2.0 ns at tt, 2.7 ns at slow) every steering gate is idle, VDDF rises by 5 to 8 mV,
and the regulator's loop takes 6 to 10 ns to bring it back. The front end's phase moves
with VDDF by about 0.6 degrees a millivolt at tt and 1.3 at slow, so at 5 ns the code-1
output was still 3.1 degrees (tt) and 9.4 degrees (slow) ahead of the full run's, and code
2 was judged against that. Code 2's own angle came out 0.2 degrees (tt) and 1.9 degrees
(slow) from the full run's. The 11 ns before code 1 are there for VDDF, so the bench keeps
its 20.45 ns. The trial runs and the fast reference run (20.45 ns) were on the working copy
of commit 3330099, with the extra nodes saved, at the default tolerance with KLU, on a
loaded machine (load average 7 to 9 on 8 cores).

Phase-step mismatch attempts
----------------------------

The step row in the mismatch run is missed by sample 2 (Phase bench), and the offset sits
mostly in the phase drivers. The plan allows 2.5 ps (2.2 degrees) at three sigma for the
mux path. Every attempt below is run on the phase bench as described above (working copy
on commit a9ceb04, schematic, default tolerance with KLU, the CI draw of eight samples at
tt). The kit draws mismatch per device in netlist order, so a change in device count gives
every later device another draw, and the samples of one attempt are not those of another.
The VDDF current is the pre-run's average load at tt.

Attempt 1 split every device of both phase drivers into eight parallel devices of the same
total width (0.75 and 0.375 um in the first stage) and put each mux NAND2 in four stacks of
2.25 um, two with each input order, in place of two of 4.5 um. Width, and so power, is
unchanged, and the two muxes and drivers grow from 472 to 704 devices. The first stages'
narrow devices made the drivers 27 degrees (31 ps) slower at tt, and at slow, -40 C they
closed the pulses: the steering gates saw 18.6 to 37.0% duty and the step error was 15.2
degrees. The attempt was dropped after these runs:

.. list-table::
   :header-rows: 1

   * - Run
     - step_error_deg
     - duty min / max (%)
     - VDDF current (mA)
     - CPU s
   * - tt
     - 1.144
     - 50.34 / 51.19
     - 19.45 (18.92 before)
     - 587
   * - slow
     - 15.219
     - 18.61 / 37.02
     - 13.27 (15.59 before)
     - 505
   * - sample 2, sample 5
     - 3.41, 2.18
     - 49.13 / 51.68, 49.12 / 52.25
     - 19.48, 19.44
     - 645, 678

Attempt 2 keeps the mux of attempt 1 and splits the drivers only as far as fingers of
1.5 um or wider allow: two devices in the first stage, four in the second and eight in the
last two. The muxes and drivers then have 664 devices. At slow, -40 C it failed the same way, with the line 26.5 degrees later than before and
the steering gates at 50.15 to 63.78% duty, a step error of 8.71 degrees and 14.71 mA of
VDDF current (15.59 before, CPU 471 s). At tt it read a step error of 1.184 degrees, duty
51.19 / 52.17% and 19.47 mA (CPU 620 s), with the drivers 24 degrees slower than before.
Samples 2 and 5 read 2.82 and 2.03 degrees (duty up to 53.40 and 53.55%, CPU 589 and 612
s), and the other samples and fast were not run.

Both splits keep every width and make the drivers 24 to 28 degrees slower, so a device
split into few-finger devices is not free in this kit's models, and where that delay comes
from was not found. No third attempt was made, the circuit is unchanged, and the step row
stays open in the mismatch run. A next attempt would size the split drivers back to their
old delay at slow before it reads the samples, and its cost in VDDF current would then
have to be counted.

Pa bench timeline
-----------------

The pa bench starts every cell idle with the phases running, turns on s0a31b0 at 0.3 ns and
reads power and efficiency over 2.5 to 4.17 ns. The four stress codes then run in sector 3,
so that the last step is the sector change from 3 to 4, which turns over all three bits of
the binary sector (011 to 100). On the core's one-hot lines it moves SELA3 to SELA4 and
SELB4 to SELB5 at once.

.. list-table::
   :header-rows: 1

   * - Control step (ns)
     - Code
     - What it exercises
     - Excursion window (ns)
   * - 0.3
     - s0a31b0
     - peak power and efficiency, read over 2.5 to 4.17 ns
     -
   * - 4.4667
     - s3a30b0
     - sector 0 to 3 with cell 31 going idle
     - 5.5667 to 6.1167
   * - 5.7167
     - s3a16b0
     - 15 idle cells
     - 6.8167 to 7.3667
   * - 6.9667
     - s3a16b15
     - cells 17 to 31 on phiB
     - 8.0667 to 8.6167
   * - 8.2167
     - s3a1b30
     - 30 cells on phiB
     - 9.3167 to 10.2229
   * - 9.8229
     - s3a31b0
     - enables in the middle of a phiA pulse
     -
   * - 10.2396
     - s4a31b0
     - sector 3 to 4
     -

A step takes effect at the next pulse of the phase it concerns, and a pulse takes about
0.8 ns from the PH pins to the switch nodes at slow (790 ps of front end). The sector step
at 10.24 ns meets a PH4 pulse already under way and may pass a runt, and the first whole
PH4 pulse after it (10.625 ns at the pins) reaches the array by about 11.45 ns, 3.05 ns
before the run ends at 14.5 ns. An enable step reaches cell 31 after 0.45 ns at fast, -40 C,
0.69 to 0.72 ns at tt and 1.15 ns at slow, -40 C. Each excursion window starts 1.1 ns after
its code's step and ends 0.4 ns after the next step, so it never holds the next code, but at
slow, -40 C it opens about 50 ps before its own code arrives. The stress rows take the whole
run, every step included.

The mid-pulse step keeps the timing of the sector 0 version (9.6666 ns) moved by three
phase steps (156 ps), because phiA now comes from PH3.

Start-up and power-down
-----------------------

The start-up bench ramps VDD and VDD2 together from 0 over 1 us at 2:1 with the phases
stopped and every cell idle, runs the phases from 1.115 to 1.128 us with every cell still
idle, and stops them. The front end draws its full load from the first phase edge, because
the idle steering gates toggle their dummies, so the regulator's start and stop need no
active cell. The array's own start from idle into s0a31b0 is the pa bench's first step, and
the stress rows of operation judge it there. The supplies hold for 222 ns after the phases
stop, because the follower floats VDDF up when its load stops until the sink catches it,
and the static current is read again over the last 50 ns of that hold (static_ma is the
larger of the two readings). Both supplies then ramp down over 1 us from 1.35 us, still at
2:1, and the run ends at 2.4 us. The stress rows and the well row are read over the whole
run, so power-down is judged by the same rows as power-up.

Until commit 3330099 the array ran s0a31b0 from 1.13 to 1.14 us and the phases ran to
1.1375 us. That put the array's drain stress in operation (``xs31_xmn2``, the pa bench's
drain row) into the start-up row, and it was the reason the bench ran at reltol=1e-4, at 34
to 42 minutes a run. The figures below up to that commit come from that bench.

The regulator's figures from single start-up runs of the shortened bench (working copy of
commit 3330099, default tolerance, schematic with the array extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDF droop when the phases start (mV)
     - settling to 10 mV (ns)
     - VDDF at the end of the hold (V)
     - static current before / after the phases run (mA)
     - VDDF above VDD2 in the ramp down (V)
   * - slow
     - 61
     - 7.3
     - 1.118
     - 0.34 / 0.26
     - 0.59
   * - tt
     - 72
     - 7.3
     - 1.264
     - 0.47 / 0.35
     - 0.53
   * - fast
     - 83
     - 7.4
     - 1.409
     - 0.84 / 0.72
     - 0.50

The CI run of commit 60c3b13 (the longer bench, reltol=1e-4) read the same droop within
1 mV and settling times of 7.4 to 7.7 ns. With every cell idle the largest drain stress
is a steering gate's NMOS (1.48 V at tt, 1.60 V at fast, 1.34 V at slow) and the largest
gate stress is still the mux select NMOS ``xmuxb.xmsel1nb1`` (1.459, 1.619 and 1.284 V).
These runs predate the mux with its select devices at the bottom of the gating stacks. On
that mux (commit 531b3a5, default tolerance) the gate row reads 1.356 V at tt and 1.507 V
at fast, on the mux's output NAND ``xmuxb.xmor0to7nb1`` at fast, and the select lines peak
73 and 79 mV above VDD (Attempts at missed rows, Device stress at power-up).

After the stop VDDF rises to its no-load level (the fe bench's operating point) and the
current falls below its reading before the phases ran.

Before that change, the gate stress on the mux select NMOS (``xmuxb.xmsel1nb1``) came from
the select line itself, not from the ramp. SELB1 is high in sector 0, and its kit buffer holds it at VDD
through both ramps (1.2003 V at most at tt). Once the phases run, SELB1 jumps 0.26 V above
VDD at tt and 0.30 V at fast on every falling edge of PH1, when the NAND's gated node rises
to VDDF. The four select PMOS and the select NMOS on the gated node couple that edge into
the line faster than a kit buffer can hold it, and the gate of ``xmsel1nb1`` (source and
bulk at VSS) carries the line's full swing. The first pulse and the later ones read the same
(1.4599 and 1.4602 V at tt), and the source side (``sel1_s1``) stays within 25 mV of
ground. The same happens on SELA0 in mux A, which is the worst gate at fast. The cure lies
in the mux or in its select drivers (a stiffer driver or some local capacitance on each
select input), not in the front-end supply.

VDDF lags VDD2 on the way down, because the follower turns off and only the sink and the
stopped load discharge the 2 nF. It ends 0.56, 0.47 and 0.43 V above VDD2 at slow, tt and
fast, and at most 0.60, 0.53 and 0.50 V above it. That does not bias the follower's well
forward, because its p-well sits on VDD, which is lower still. The forward bias comes on
the way up instead. VDD leads VDDF by up to 0.51 V at slow, 0.42 V at tt (0.38 us into the
ramp) and 0.32 V at fast, which biases the follower's p-well into its source. The well row
reads VDD against VDD2 only, so the deck prints this one as ``vdd_over_vddf_v``.

The bench sets its tolerance from the parameter ``reltol`` (default 1e-3, ngspice's own),
so ``--at reltol=1e-4`` runs the same deck tighter. It runs at the default tolerance,
because no row lies within the measured difference of its limit (table below). The time
step may grow to 2 ns while the phases are stopped, where the only change is the 1 us ramp,
and the phase edges hold it short while they run. A run took 874, 922 and 1,086 s at tt,
slow and fast at the default tolerance and 1,712, 1,646 and 1,742 s at reltol=1e-4, with the
machine loaded by six to eight other runs. The longer bench took 2,054 to 2,535 s a run at
reltol=1e-4 in the CI run of 60c3b13.

Agreement of the pa and start-up benches with reltol=1e-4
----------------------------------------------------------

Each pair below ran the same circuit and deck at the default tolerance and at
``reltol=1e-4`` (gear with KLU, schematic with the array extracted). Both benches take the
tolerance from the parameter ``reltol``, so a pair is ``signoff sim`` with and without
``--at reltol=1e-4``. The start-up pairs and the pa pair at slow are the working copy of
commit 3330099 with the decks of commit 3a4e9c9, whose pa deck ended at 13.5 ns (it ends at
14.5 ns again, Design review, Z9). The pa pairs at tt and fast are
commit 95270b6 (the 14.5 ns deck), with the tolerance set in a copy of the configuration.
A row whose figure lies within the difference of its limit is not met.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Default
     - reltol=1e-4
     - Difference
   * - startup, slow
     - vgate_max_v, vds_max_v
     - 1.2838, 1.3434
     - 1.2844, 1.3426
     - +0.6, -0.9 mV
   * - startup, tt
     - vgate_max_v, vds_max_v
     - 1.4593, 1.4788
     - 1.4603, 1.4841
     - +1.0, +5.3 mV
   * - startup, fast
     - vgate_max_v, vds_max_v
     - 1.6192, 1.6030
     - 1.6216, 1.5989
     - +2.4, -4.1 mV
   * - startup, slow / tt / fast
     - static_ma
     - 0.3364, 0.4651, 0.8361
     - 0.3310, 0.4588, 0.8381
     - -1.6, -1.4, +0.2%
   * - startup, slow / tt / fast
     - well_forward_v (mV)
     - 0.407, 0.433, 0.486
     - 0.408, 0.426, 0.483
     - under 0.01 mV
   * - pa, slow, -40 C
     - pout_dbm, efficiency_pct, ptotal_mw
     - 14.692, 17.601, 167.37
     - 14.634, 17.455, 166.52
     - -0.06 dB, -0.8%, -0.5%
   * - pa, slow, -40 C
     - vgate_max_v, vds_max_v
     - 1.3535, 1.6560
     - 1.3540, 1.6563
     - +0.6, +0.4 mV
   * - pa, tt, -40 C
     - pout_dbm, efficiency_pct, ptotal_mw
     - 17.312, 20.340, 264.75
     - 17.325, 20.401, 264.73
     - +0.01 dB, +0.3%, 0.0%
   * - pa, tt, -40 C
     - vgate_max_v, vds_max_v
     - 1.5393, 1.8955
     - 1.5435, 1.9135
     - +4.2, +18.0 mV
   * - pa, fast, -40 C
     - pout_dbm, efficiency_pct, ptotal_mw
     - 18.459, 19.978, 351.06
     - 18.462, 20.014, 350.64
     - 0.00 dB, +0.2%, -0.1%
   * - pa, fast, -40 C
     - vgate_max_v, vds_max_v
     - 1.6920, 2.0629
     - 1.7010, 2.0870
     - +9.0, +24.1 mV
   * - pa's first 4.2 ns, fast, 85 C, commit 79ae92a
     - pout_dbm, efficiency_pct
     - 18.342, 18.108
     - 18.347, 18.114
     - +0.005 dB, +0.03%
   * - pa's first 4.2 ns, fast, 85 C, present circuit
     - pout_dbm, efficiency_pct
     - 18.341, 18.021
     - 18.341, 18.021
     - under 0.001 dB, under 0.01%

The start-up bench no longer runs the array, and its stress figures now agree within 5.3
mV at every corner. Its gate row misses at tt and fast whatever the tolerance, its drain row
clears by 300 mV, and static current clears by 16%, so no verdict hangs on the tolerance and
it runs at the default. The pa pairs ran at -40 C (at tt and fast the temperature with the
larger drain stress, at slow the temperature where power and efficiency miss). Stress reads
up to 24 mV higher at reltol=1e-4, and power and efficiency agree within 0.06 dB and 0.8%.
The pa bench's drain figure at tt, -40 C crosses its limit (1.896 against 1.914 V), but both
stress rows miss at fast by 80 to 280 mV whatever the tolerance, and power and efficiency
miss at slow, -40 C by 0.31 dB and 0.40 points, far more than the difference, so no verdict
of the pa bench hangs on the tolerance. The 13.5 ns pa deck read the same figures at slow,
-40 C as the 14.5 ns deck in the CI run of 60c3b13 (14.692 dBm, 17.601%, 1.3535 and 1.6560
V). A pa run at slow took 947 s at the default tolerance and 1,174 s at reltol=1e-4.

With the charge of the regulator's decoupling counted, efficiency at fast, 85 C clears its
row by 0.02 points, and the two pairs at the foot of the table put the tolerance's share
under 0.03%, so that verdict does not hang on it either. The pair of the present circuit ran
with the first version of the pre-run's start (an operating point of the whole core), which
the regulator copies replaced without moving the start by more than 1 mV. Both pairs are
single runs of working copies; the commit 79ae92a pair started from the old fit.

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

Drive timing at slow, -40 C
---------------------------

The pa bench reads power and efficiency from 2.5 to 4.17 ns, before its first stress code,
so a copy of its run deck cut at 4.2 ns reads the same figures in about 270 to 285 CPU s
instead of 1,000 or more. We use such a copy, with cell 1's steering output, ``xb``, OUTH,
GP, GN and switch node written out, to see where a drive change moves the timing. It is
not a bench of the configuration, and no row reads it. On the working copy of commit
3330099 (default tolerance, schematic with the array extracted) it read exactly the pa
bench's 14.69 dBm and 17.60% at slow, -40 C. The table gives cell 1 over four periods
from 2.5 ns. Delays run from the steering output's mid-swing to the mid-swing of each node,
and the switches count as overlapping while GP is 0.35 V under VDD2 and GN 0.35 V over VSS.

.. list-table::
   :header-rows: 1

   * - Cell 1
     - slow, -40 C, before
     - slow, -40 C, attempt 3
     - slow, -40 C, attempt 4
     - tt, -40 C, before
   * - steering output high (%), rise / fall (ps)
     - 50.1, 115 / 79
     - 50.0, 115 / 79
     - 50.0, 115 / 79
     - 50.6, 82 / 54
   * - OUTH high (%)
     - 42.6
     - 48.6
     - 48.7
     - 49.7
   * - GP low, GN high (%)
     - 39.9, 54.7
     - 47.2, 54.8
     - 47.3, 52.1
     - 48.1, 52.0
   * - switch node high (%)
     - 39.5
     - 44.6
     - 46.6
     - 46.8
   * - rising input: OUTH, GP, GN delay (ps)
     - 285, 356, 366
     - 270, 339, 366
     - 270, 339, 361
     - 178, 224, 225
   * - falling input: OUTH, GP, GN delay (ps)
     - 256, 316, 347
     - 267, 329, 346
     - 267, 329, 353
     - 175, 214, 214
   * - overlap a period (ps)
     - 32
     - 53
     - 44
     - 37
   * - power (dBm), efficiency (%)
     - 14.69, 17.60
     - 15.25, 18.92
     - 15.25, 19.21
     - 17.31, 20.34
   * - CPU s
     - 284
     - 268
     - 267
     - 280

The array bench does not show this loss. Its steering outputs are 500 ohm pulses, and at
slow, -40 C it gives GP low for 51.4% of the period where the pa bench gives 39.9%. With
symmetric 150 ps edges on those pulses it still read 15.53 dBm against 15.57 dBm. A
change to the drive that aims at slow is therefore judged on the cut copy and then on the
pa bench. The array bench now ends with ``rusage time``, so that its logs give their CPU
time.

Mux deck
--------

The mux deck (benches/mux.sp, no row) is the cheap bench for the select lines. It holds one
mux with its phase driver and line, loaded as in the phase bench by 31 steering gates and
their next stages (cells 1 to 16 on the line, 17 to 31 on a quiet B input). Each select
line comes from a kit buf_1, as on the core's pins. VDDF is a DC source at the regulator's
loaded level (spice/bench/loaded.spice) rather than fe_supply, because one mux and driver
are half the load that the regulator is set for. SEL0 is held for seven periods, then SEL1
for seven more, with the change 0.7 period ahead of the new sector as in the phase bench.
The deck prints the held line's largest excursion above and below VDD after the first
nanosecond (``kick_up_mv``, ``kick_down_mv``) and the duty over the last period of each
sector at three steering outputs and on the line, from the crossings of VDDF/2. A run
takes about 2.5 minutes.

The table gives the mux before the change (commit 3330099) and the mux of attempts 2 and 3
at the start-up gate stress (Attempts at missed rows, Device stress at power-up), schematic,
gear with KLU at the default tolerance. The runs of commit 3330099 and the tt run of
attempt 3 are ``signoff sim`` runs. The others ran the run.sp that signoff wrote for the
same corner with the new mux in its cells file, by ngspice directly.

.. list-table::
   :header-rows: 1

   * - Mux, corner
     - Kick above / below VDD (mV)
     - Steering duty, sector 0 / 1 (%)
     - Line duty (%)
     - CPU s
   * - before, slow
     - 194 / 189
     - 48.4 / 48.0
     - 51.6 to 51.8
     - 146
   * - before, tt
     - 248 / 232
     - 50.3 / 50.1
     - 52.2 to 52.4
     - 128
   * - before, fast
     - 288 / 248
     - 49.4 / 49.2
     - 51.1 to 51.3
     - 138
   * - attempt 2, slow
     - 63 / 65
     - 49.3 / 46.5
     - 50.8 to 52.5
     - 143
   * - attempt 2, fast
     - 79 / 74
     - 48.8 / 48.4
     - 50.4 to 50.8
     - 167
   * - attempt 3, slow
     - 62 / 65
     - 48.3 / 48.2
     - 51.8
     - 165
   * - attempt 3, tt
     - 73 / 72
     - 49.5 / 49.6
     - 51.7
     - 124
   * - attempt 3, fast
     - 79 / 74
     - 48.4 / 48.4
     - 50.3 to 50.4
     - 175

The duty at slow follows the gating NAND's pull-down closely. With the select NMOS at the
bottom, a 1 um select PMOS and the old 13 um pull-ups, the kick fell to 30 mV at slow and
41 mV at fast, but the duty at slow rose to 63.6 to 69.2%, the same shift that ended the
select hold. The old pull-down had been slowed by the line dipping on every rising phase
edge. The pull-ups were then grown to 17.5 um. With a 3 um select PMOS, 24 um brought the
duty at slow down to 36 to 42%. The deck reads about 2 points lower at slow than the phase bench, whose VDDF
comes from the regulator.

An earlier copy of the deck also printed a delay from PH0 to a steering output. It was
dropped, because its search window could catch the previous pulse at slow. Every run in
the table except attempt 3 at tt came from that copy, whose other figures are read the
same way.
