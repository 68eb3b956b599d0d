Benches and CPU time
====================

Every bench is a plain ngspice deck in benches/, run by ``signoff run`` at each corner the
rows ask for, one ngspice thread a run. The whole core has 3,057 lv devices (the stress
probes count them) plus 78 kit buffers on the control lines, about twice the plan's
estimate, because the steering gates (42 devices each), the level shifters (about 30) and
the muxes (228 each, split for mismatch) grew. A nanosecond of the whole core costs about
55 to 65 s of CPU at tt.

The times below are ngspice's "Total analysis time" of each run in the first whole
sign-off run of the schematic (8 cores). Runs that stopped at a failed operating point
are given with the time they took to fail.

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - ns
     - Runs
     - CPU s a run
     - CPU min in all
     - Plan, CPU min
   * - pa
     - quiet start, s0a31b0, four stress codes, mid-pulse enable change, sector change
     - 11.5
     - 7
     - 445 to 729 (slow, -40 C: 295, failed)
     - 64
     - 110
   * - phase
     - front end and 31 steering gates with their loads, eight sectors, pre-run for VDDF
     - 10 plus 2.5
     - 3 + 8
     - 392 to 455 (slow: over 30 min, stopped)
     - 78
     - 80
   * - ripple
     - s0a31b0 with 50 mV at 20 MHz on VDD, half-period fit
     - 28
     - 3
     - 1,250 to 1,381 (slow: 260, failed)
     - 48
     - 115
   * - count
     - counts 0 to 31 in 8 steps on phiA
     - 20.3
     - 1
     - 883
     - 15
     - 20
   * - function
     - decoder in d_cosim, reset then two codes
     - 17.1
     - 3
     - 2,414 (tt), 2,713 (fast), in single-bench runs with the decoder connected
     - about 94
     - 95
   * - startup
     - 1 us 2:1 ramp, phases stopped, then phases on
     - 1,132
     - 3
     - 664 (tt), 1,274 (fast), 234 (slow, failed)
     - 36
     - 30
   * - supply
     - package and decoupling with the core as current sources
     - 76
     - 3
     - under 5
     - 0
     - not planned
   * - fault mux_input_slip
     - phase bench over the 8 mismatch samples on a copy with the slip
     - 12.5
     - 8
     - about 450
     - 60
     - not planned

The whole sign-off run took 67 minutes of wall time for the specification check and
about 10 more for the planted fault, on 8 cores, which is over the 30-minute aim. The
longest single runs (ripple and function, about 23 minutes each) start only after the pa,
start-up and phase runs, so they set the end. The phase bench's slow run reached its
30-minute limit. Its limit is now 20 minutes, more than twice the longest finished phase
run, so that the slow run and the planted fault's runs stop sooner. The budget is met bench by bench except start-up at fast, whose 1 us ramp
takes 21 minutes because the power-up of 31 latches needs fine steps.

The function bench ran with its decoder outputs unconnected in that run (a node-name
mismatch, see the failure notes). Connected, and before it was shortened to 17.1 ns, its
tt run took 3,089 s beside seven other runs. With the decoder connected the bench takes
about 60% more time points than the sim bench over the same 3 ns (2,677 against 1,669),
at the same cost a point, so a nanosecond of it costs about 140 to 160 s. Those figures
come from single-bench runs on this machine.

Two benches serve design work and no row: ``sim`` (one code, 4.2 ns, 335 to 374 s at tt)
and ``power`` (the same code with each block's power probed, 411 s at tt). ``signoff run``
runs neither.
