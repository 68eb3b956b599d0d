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
stopped and every cell idle, runs the phases from 1.115 to 1.1375 us with s0a31b0 from 1.13
to 1.14 us, and sets every cell idle again. Both supplies then ramp down over 1 us from
1.15 us, still at 2:1, and the run ends at 2.2 us. The stress rows, the well row and the
static current are read over the whole run, so power-down is judged by the same rows as
power-up.

The gate stress on the mux select NMOS (``xmuxb.xmsel1nb1``) comes from the select line
itself, not from the ramp. SELB1 is high in sector 0, and its kit buffer holds it at VDD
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

The bench runs at ``reltol=1e-4``, set in its own .control, because both stress rows lie
closer to their limits than the default tolerance's error (table below). The time step may
still grow to 2 ns while the phases are stopped, where the only change is the 1 us ramp, and
the phase edges hold it short while they run. A run at reltol=1e-4 took 2,476, 2,689 and
2,880 s at slow, tt and fast with the machine fully loaded, against 1,463 and 1,696 s at tt
and fast at the default tolerance.

Agreement of the pa and start-up benches with reltol=1e-4
----------------------------------------------------------

Each pair below ran the same circuit and deck at the default tolerance and at
``reltol=1e-4`` (gear with KLU, schematic with the array extracted). The start-up pairs are
the working copy of commit a9ceb04 with the power-down ramp against commit 0028035, whose
decks differ in probes only. The pa pairs are commit 95270b6 with the tolerance set in a
copy of the configuration. A row whose figure lies within the difference of its limit is
not met.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Default
     - reltol=1e-4
     - Difference
   * - startup, tt
     - vgate_max_v, vds_max_v
     - 1.4593, 1.6820
     - 1.4603, 1.7041
     - +1.0, +22.1 mV
   * - startup, tt
     - static_ma, pout_dbm
     - 0.4651, 17.407
     - 0.4588, 17.439
     - -1.4%, +0.03 dB
   * - startup, fast
     - vgate_max_v, vds_max_v
     - 1.6192, 1.8908
     - 1.6216, 1.9212
     - +2.4, +30.4 mV
   * - startup, fast
     - static_ma, pout_dbm
     - 0.8361, 18.546
     - 0.8381, 18.540
     - +0.2%, -0.01 dB
   * - startup, tt and fast
     - well_forward_v (mV)
     - 0.430, 0.488
     - 0.429, 0.484
     - under 0.01 mV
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

The pa pairs ran at the temperature with the larger drain stress at each corner (-40 C at
tt and fast), where the gate stress is larger at 85 C by 37 mV at tt and 35 mV at fast. The pair at slow, 85 C and the start-up pair at slow were not run. Stress
reads 1 to 30 mV higher at reltol=1e-4, while power and efficiency agree within 0.3%. The
drain row of the start-up bench at fast (1.891 against 1.921 V) and the drain row of the pa
bench at tt, -40 C (1.896 against 1.914 V) change verdict, so both benches now set
``option reltol=1e-4`` in their .control. A pa run then takes 1,691 s at tt and 1,918 s at
fast, -40 C on the fully loaded machine, against 1,013 to 1,062 s at the default
tolerance, and a start-up run 2,476 to 2,880 s. The time limits in signoff/pawcap.toml are
100 minutes for pa and 150 for startup.
