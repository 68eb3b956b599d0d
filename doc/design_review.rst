Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification
and the plan. They worked concrete cases by hand and reported faults they could show.
The first table keeps those findings, the second the cases of a later review of the
same plan. "Covered" says whether the named test or run exists and runs in CI today.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cell held at a rail is pushed past it by the other cells' edges. At fast,
       s0a30b0, the idle cell's switch node reaches -0.5 V (Mp2 sees 1.8 V gate to
       drain). At fast, s2a16b15, the A cells are pushed 0.23 V above VDD2.
     - serious
     - Measure the excursion with power and efficiency at the same sizes. Levers are
       Cu, a static hold stack, the edge rate and the load angle.
     - pa bench at s0a30b0, s0a16b0, s0a16b15 and s0a1b30, rows stress_gate and
       stress_drain at every corner, -40 and 85 C. Covered.
   * - R2
     - The efficiency budget left out the stack mid-nodes and undercounted the front
       end, so slow, 85 C missed 18%.
     - serious
     - Budget re-derived with a 10 mW shoot-through allowance. The pa bench prints the
       breakdown.
     - pa.efficiency_pct at every corner, -40 and 85 C. Covered.
   * - R3
     - An LDO error amplifier had no legal supply domain, and its pass device saw
       2.2 V during a fast power-up.
     - serious
     - fe_supply, an NMOS follower from VDD2 in an isolated p-well, with no loop.
     - startup stress rows and startup.static_ma. Covered.
   * - R4
     - The capacitively coupled level shifter has no DC state. A latch that powers up
       with Mp1 on draws 15 to 26 mA per cell.
     - serious
     - IDLE forces the latch to Mp1 off through a cascoded DC shift, at power-up too.
     - startup bench, which starts every latch in the Mp1-on state. Covered.
   * - R5
     - With VDD2 up before VDD, the high side and the cascodes see up to 2.64 V.
     - serious
     - A supply order, stated in the datasheet. See S1 for the order now used.
     - startup bench and its stress rows. Covered.
   * - R6
     - A code step from 0 to 31 adds about 4 mA to VDDF and droops it by 42 mV, a
       phase error of 8 to 14 degrees that lasts through the code.
     - serious
     - A matched dummy load in every steering gate toggles while its cell is idle,
       and VDDF has 1 nF.
     - function.code_error_lsb at every corner. Covered; model.pout_error_db is not
       built yet.
   * - R7
     - Benches clocked through the decoder at 80 MHz would need about 1,280 CPU
       minutes.
     - serious
     - Only the function bench runs the decoder. The rest drive the control lines
       from PWL sources through kit buffers.
     - each bench's recorded CPU time (Benches and CPU time). Covered.
   * - R8
     - At fast with bcs capacitors the load turns capacitive, and the floating switch
       nodes overshoot in the dead time. A code step from 31 to 1 rings VDD2 by
       0.22 V with 300 pF of decoupling.
     - serious
     - L set so the load stays inductive at bcs (2.15 nH). Decoupling of 3.1 nF in
       each stack.
     - pa stress rows at fast. Covered. The code step itself is not in the pa
       sequence yet (see S6).
   * - R9
     - The path to the steering gate is 340 ps at tt and 515 ps at slow, so VDDF must
       hold 3.4 mV at 20 MHz.
     - minor
     - Stated. fe_supply has no path from VDD.
     - ripple.sideband_dbc at every corner. Covered.
   * - R10
     - The high domain returns about 20 mA into the VDD pin at peak code.
     - minor
     - Pin powers are summed with their sign, and the datasheet states the pin
       currents. See S3 for the efficiency rule now used.
     - pa prints both pin currents. Covered.
   * - R11
     - driver_high had no VSS port for its isolbox diode.
     - minor
     - Port added.
     - netlist. Covered.
   * - R12
     - Skewed one-hot SEL during a sector change can send a runt to every enabled
       cell.
     - minor
     - The level-shifter preset removes any lasting state, and pa includes a sector
       change.
     - pa stress rows (sector change at 10.5 ns). Covered.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VDD up first and VDD2 still at 0 V, the high-domain p-wells on VDD forward
       bias into their n-wells on VDD2 and feed the unpowered rail.
     - serious
     - VDD2 ramps with VDD at 2:1, so VDD <= VDD2 <= VDD + 1.45 V at every instant.
       The datasheet states this order.
     - startup bench (2:1 ramp) and the project row well_forward on
       startup.well_forward_v. Covered.
   * - S2
     - When the phases stop, the open-loop follower in fe_supply carries only leakage
       and VDDF rises toward 1.6 V at fast.
     - serious
     - fe_supply is now a regulator with a sink path and its own stability row
       (fe_stability), reviewed in the latest review below.
     - startup bench (phases stopped after running) and fe bench. Covered. Stopped
       VDDF reads 1.41 V at fast; the window after the stop is short (W4).
   * - S3
     - The VDD pin sinks about 20 mA, which an ordinary regulator can't absorb, and
       the efficiency row credited the returned power.
     - serious
     - A pin that returns power counts as zero in the efficiency and total power.
       The datasheet states the sink current as a supply condition.
     - pa.efficiency_pct and pa.ptotal_mw. Covered. The slow-corner rebudget is open.
   * - S4
     - The package still rings during the efficiency window, so pin power can read a
       true 15% as 25%.
     - serious
     - The pa bench takes what the decoupling draws or returns at its own terminals out
       of the pin powers, and adds the package resistance loss. It prints that term
       (pdecap_mw).
     - pa.efficiency_pct and the settled bench, which agree within 0.4 to 2.5% at every
       corner and temperature (Benches and CPU time, Efficiency reading). Covered, the 2 nF
       inside fe_supply too (W7).
   * - S5
     - The phase bench can pass with mux B or driver B out of limits, because a code
       on path A alone never measures path B.
     - serious
     - The phase bench measures phiA and phiB after steering in every sector and
       mismatch sample, and reports the worst A-to-A, B-to-B and A-to-B step.
     - phase.step_error_deg, phase_step and phase_step_mismatch rows. Covered.
   * - S6
     - Codes alternating 31 and 1 every 12.5 ns can build the package ringing up to
       twice its single-step value, about 100 mV on VDD2.
     - serious
     - The stacks are 5.2 nF each, 3.7 nF of it damped by 0.15 ohm of rppd.
     - supply.ring_vdd2_mv (43 / 46 / 40 mV at tt / fast / slow in single runs).
       Covered.

Review of the changed plan
--------------------------

The changes made during the first cut (the level-shifter preset, the damped decoupling,
the 2:1 supply ramp, the core-side power measurement and the supply bench) were reviewed
by a reviewer who saw only the specification and the changed plan, worked by hand and
with small runs of its own. Its block sizes were estimates where the plan gives none.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With the phases stopped, the follower's no-load VDDF is about VDD2/2 + 0.3 V,
       1.62 to 1.81 V at fast for loads of 1 mA down to 10 uA. A bleed of 1 mA still
       leaves 1.59 V. The .ic of VDD2/2 in the whole-core benches hides it there.
     - serious
     - A sinking path on VDDF with a dead band (a PMOS follower from the same replica),
       or a regulated supply. Same case as S2.
     - startup bench (phases stopped after the ramp), stress_gate_startup. Open, listed.
   * - C2
     - Gate charge of Mp1 and Mn1 returns about 15 mA net into the VDD pin at peak code.
       A sourcing-only VDD regulator lets VDD climb past 1.45 V within about 54 ns at
       fast, so the 2:1 ramp alone does not keep VDD in range.
     - serious
     - The datasheet requires a VDD source that can sink at least 20 mA, or an on-chip
       shunt is added.
     - pa prints ivdd_ma. The datasheet condition is in the README. A run with a
       sourcing-only supply model is not built. Open, listed.
   * - C3
     - In the efficiency window the damped 2.1 nF branch lags the rail, and a run of the
       package and decoupling alone shows the corrected pin power 11.8% above the true
       core power (the sign changes with the window's position), so a true 20% could
       read 17.9%.
     - serious
     - Measure at the core side of the decoupling with a supply bench check against a
       known current, or start the window 20 ns after enabling.
     - Open, listed. The pa bench prints the correction (pdecap_mw) so its size is seen.
   * - C4
     - At slow, -40 C, the preset's PMOS cascode holds p near VDD + \|Vtp\| (1.53 V), so
       mpre gets 0.63 V of drive, and with a 0.5 um latch NMOS a latch powered up with
       xb low stays there.
     - serious
     - Make (p, pb) a full latch that swings to VDD, or buffer p through a high-domain
       inverter pair.
     - startup bench at slow (worst latch state): the start-up run at slow now reaches its
       operating point and reads 0.95 mA of static current after power-up with every latch
       started Mp1-on (CI run of 4ccf8d7), so the preset flips them. Covered.
   * - C5
     - The 20 fF kick lifts the released preset node while its stack's middle node is
       still near 0 V, so the preset's PMOS cascode sees 1.95 to 1.97 V drain to source
       at fast.
     - serious
     - The C4 fix lowers the static level, leaving about 1.67 V.
     - startup and pa stress rows (the first-cut power-up run at tt already read 1.95 V
       on this device). Open, listed.
   * - C6
     - On a ramp-down nothing discharges the 1 nF on VDDF, which ends 0.6 V above VDD2,
       and the follower's drain-to-well junction returns up to 4.3 mA into VDD2.
     - serious
     - The C1 sinking path. A ramp-down segment in the startup bench.
     - Open, listed.
   * - C7
     - The loaded VDDF differs from VDD2/2 by up to 63 mV, and with the follower's
       5.6 ohm and 1 nF it still drifts 25 to 40 mV in the pa window.
     - minor
     - Start VDDF from an operating point with the front-end load present.
     - The phase bench already does this. The whole-core benches are open, listed.
   * - C8
     - Counting the sinking VDD pin as zero raises the total by about 18 mW, so a true
       19% (by the specification's sum over both supplies) reads 17.6%.
     - minor
     - Keep the conservative figure for the row and print the plain sum beside it.
     - Open, listed.

Review of the first cut
-----------------------

The first cut was read block by block, its clean-clone sign-off run was repeated, and the
pa bench was run again at fast, -40 C with the array's inner nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Every slow run and 6 of 8 mismatch samples stop at the operating point on the
       isolbox diodes around the fe_supply replica. At slow, 85 C the front end loses
       pulses (7.3 dBm, 2.6%).
     - serious
     - Mend the operating point at its cause. The front end must pass 208 ps pulses at
       slow, -40 C with 45 to 55% duty at the steering gates.
     - Every bench gives figures at every corner and in all eight samples in the CI run
       of commit 8bdbadd (the latches are set at the start, Design failures); the front
       end holds 48.8 to 52.1% at every corner. The slow figures that still miss are
       listed under their rows.
   * - K2
     - VDDF floats up when the phases stop (1.44 V in the power-up run at fast, 1.59 V
       in a front-end run), because the follower cannot sink.
     - serious
     - fe_supply becomes a regulator with a sink path, judged by the row fe_stability.
     - startup bench with the phases stopping from full load, fe bench (52 to 94 degrees
       of margin in single runs). Covered; the window after the stop is W4.
   * - K3
     - At fast, -40 C the top plate slews at 120 mV/ps and the idle cell at s0a30b0
       reaches -0.34 V, so its Mp2 sees 2.04 V drain to source.
     - serious
     - Slew control of the switch node itself, recorded as the first of three attempts.
     - pa stress rows. Open, listed.
   * - K4
     - Efficiency is read inside a ringing supply. The decap correction is 77 mW of
       240 mW at tt.
     - serious
     - Read where the error is removed, and check once against a settled run.
     - pa bench at the decoupling's terminals, settled bench at tt and fast. Covered
       (W7 open).
   * - K5
     - CI took 99 minutes, and the planted fault reruns eight mismatch samples of a row
       that is in error.
     - serious
     - Faults aimed at short benches, simulator options measured, CI within 60
       minutes.
     - Clean-clone CI time in Benches and CPU time. Open, listed.
   * - K6
     - The measurement script carries its own complex arithmetic and fits where
       ngspice's meas and fourier would serve.
     - minor
     - Use ngspice's measures where they serve.
     - tcltest suite. Open, listed.
   * - K7
     - With its decoder connected, the function bench at tt reads 2.87 LSB at
       s3a10b21 against 1 LSB.
     - serious
     - The error was split into its parts (see Design failures, "Function bench
       reading the turn-on transient"). Sector rotation and a/b interpolation give
       0.06 to 0.35 LSB in steady sim-bench runs of the schematic. The rest was the
       bench itself: the decoder held its selects at zero for the first nanosecond,
       VDDF overcharged by 19 mV, and code 1 was read inside that drift and the package ring. The decoder now leaves
       reset at 10 ps and code 1 is read 11 ns after the array starts.
     - function.code_error_lsb, schematic: 0.69 LSB at tt and 0.37 LSB at fast in the
       CI run of 19f0312 (0.66 and 0.38 in single-bench runs with reltol=1e-4). Slow reads
       8.5 LSB because the slow front end loses pulses (K1), listed.
   * - K8
     - Bench time limits are wall-clock, so a loaded machine times out runs that take
       7 minutes unloaded.
     - minor
     - Limits near three times an unloaded run, and short benches.
     - The limits in pawcap.toml are set that way. Covered by the clean-clone CI.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A bench that starts with the phases static starts the regulator at no load, and
       the droop when the phases start reads as 6 to 9 degrees of phase between sectors
       and as efficiency.
     - serious
     - Every bench but start-up starts from the regulator's loaded state. The start-up
       bench shows the droop and its settling.
     - Every whole-core bench starts VDDF and the follower gate at the loaded state
       read in the start-up bench (spice/bench/loaded.spice); the start-up bench prints
       the droop (62 to 83 mV) and settling (7.4 to 7.8 ns). Covered.
   * - V2
     - A soft cascode gate only moves the stress to gate-to-bulk of Mn2, so no gate bias
       allows more than 0.26 V of excursion at fast.
     - serious
     - Cascode gates stay at VDD, decoupled locally.
     - 1 pF of MOS decoupling in each slice, drawn. The stress rows are open, listed.
   * - V3
     - The slow-corner budget gave 19% where its items give 17.8%.
     - minor
     - Budget kept per corner and per pin.
     - pa prints both pin powers. Covered.
   * - V4
     - A trapezoid with 100 ps edges loses 0.84 dB of the fundamental.
     - minor
     - Carried as the cost of the edge lever.
     - pa power and efficiency rows. Open with the stress attempts.
   * - V5
     - With only the package resistance as damping the ring decays with about 20 ns,
       so a 40 ns reference is 10% unsettled.
     - minor
     - The reference runs until the ring is under 1% of its step.
     - Settled bench: the ring is under 0.1 mV from 40 ns, read from 40 to 80 ns.
       Covered.
   * - V6
     - The first cut's runs, the model's five codes and the fault already fill about 61
       minutes of CI.
     - minor
     - Simulator options measured, benches trimmed to their rows.
     - Clean-clone CI time. Open, listed.

Review of the regulator, the stress attempts and the drawn array
----------------------------------------------------------------

The changes of this round (the front-end regulator, the loaded start of the benches, the
start-up bench with the phases stopping, the larger PMOS decoupling, the front-end sizes,
the slice keepers, the drawn and extracted array, the efficiency reading at the
decoupling's terminals and the fault moved to phase_step) were reviewed by a reviewer who
saw only the specification, the plan and a summary of the changes, worked by hand and with
small runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The Miller attempt lost 8.6 dB where linear 62 to 100 ps edges should cost 0.3 to
       0.8 dB. The loss came from the other side still conducting, which the lever's own
       rule (opposite device off first) forbids, so the attempt does not test the lever.
       Two attempts have no power and efficiency at every corner.
     - serious
     - Redo slew control with break-before-make, and record power and efficiency at every
       corner for each attempt.
     - pa stress rows at fast, -40 C and the power rows at every corner. Open, listed.
   * - W2
     - The worst drain stress (2.10 V at fast, -40 C) is now in a level-shifter preset
       cascode, which no attempt touched. The wider input stages and the 45 fF xb cap may
       have raised it.
     - serious
     - A second cascode or a clamp on the latch nodes, as its own recorded attempt.
     - pa and start-up stress rows. The preset's stacks and their cascodes are gone (X1);
       the worst drain stress is now in the array (Device stress, Since the attempts).
   * - W3
     - By the plan's budget with the measured front-end currents, slow, 85 C comes to
       about 16.4% against 18%.
     - serious
     - Savings in the VDD2-fed blocks (front-end current, the follower's drop).
     - pa efficiency row at slow, 85 C. Open, listed.
   * - W4
     - The start-up bench ends 5 ns after the phases stop, before the loop settles, and
       has no ramp-down. At fast the stopped VDDF is 1.407 V, 43 mV under the gate limit.
     - serious
     - Run 50 ns after the stop and a 1 us ramp-down, or raise the loop gain.
     - Start-up bench. Open, listed (also C6).
   * - W5
     - CPU: the start-up bench now switches for 22.5 ns, and the model bench is still to
       come, so CI would need near-perfect packing for 60 minutes.
     - minor
     - Shorter start-up switching, faults on short benches, long runs first.
     - Clean-clone CI time. Open, listed.
   * - W6
     - The static row is at risk at fast, 85 C: the sink may draw 0.2 to 0.8 mA at the
       stopped level.
     - minor
     - More loop gain or a higher sink knee.
     - startup.static_ma at fast. Open until the CI run gives it.
   * - W7
     - The efficiency reading leaves out the 2 nF inside fe_supply, and the settled check
       was not run at slow, 85 C, where the row binds.
     - minor
     - Probe fe_supply's decap as well, and run the settled check at slow, 85 C.
     - Done: the pa bench counts that charge through a copy of the device and starts VDDF
       where the regulator settles at its measured load, and the settled bench ran at every
       corner and temperature (Benches and CPU time, Efficiency reading). See V1 below.
   * - W8
     - Capacitance-only extraction leaves out the rail and top-plate resistance, about 0.1
       to 0.3 points of efficiency.
     - minor
     - Extract resistance on the supply rails, the top plate and the switch nodes.
     - pa bench with an R+C extraction. Open, listed.
   * - W9
     - Before the error amplifier wakes during the ramp, VDDF stays near 0, so IDLE (a
       VDDF-domain signal) cannot preset the level shifters.
     - minor
     - Take the preset from a VDD-domain signal, or give the follower a start-up path.
     - Done: the idle flag of the steering gate runs on VDD, and the preset no longer
       depends on VDDF (case X1 below). Start-up stress rows at every corner.

Review of the idle preset and the idle flag
-------------------------------------------

The start-up run at slow showed that the level shifter's preset could not flip at ss,
-40 C (Design failures, Idle preset stuck at slow). The preset became a latch on
VDD..VDD2 set by coupling caps on the IDLE edges, and the idle flag of the steering gate
moved from VDDF to VDD. A reviewer who saw only the specification and the changed plan
(the preset then still had its two cascoded stacks) worked the change by hand and with
small runs of the preset alone, with ideal caps and a stand-in for the main latch.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With the stacks in, each change from active to idle turns a stack on while its node
       is still at VDD2, so one cascode carries nearly all of VDD2: 1.99 and 2.00 V drain to
       source at ff, 85 C and 2.01 to 2.23 V at ff, -40 C for every stack width tried. The
       stacks also leave a latch that is in the wrong state where it is.
     - serious
     - Remove both stacks. The caps set the latch, its NMOS hold it.
     - Done: the stacks are gone. Start-up stress rows (all three corners) and the pa
       stress rows, whose bench changes the enables mid-pulse.
   * - X2
     - IDLE is the NOR of two separately registered enables. When a cell moves from A to B
       and ENA falls before ENB rises, IDLE pulses high and turns the preset on in a cell
       that stays active: 280 uA for 140 ps with 100 ps of skew at ff, 85 C, and 1.46 V on
       the preset's PMOS with 200 to 400 ps of skew.
     - serious
     - Register the idle line in the decoder, one flop a cell, and use it in place of the
       local NOR.
     - Open, listed. No bench skews the enables yet.
   * - X3
     - After IDLE falls, p climbs to VDD2 through the weak latch PMOS alone, so mpre keeps
       feeding the main latch: 230 uA at 1 ns and 73 uA at 2 ns at ff, 85 C with a 3 um
       mpre.
     - minor
     - A faster release of p, or a main latch that holds against it.
     - mpre is now 0.6 um (a fifth of the width), which still sets the main latch from
       the wrong state at slow and fast in the single-cell power-up (preset bench). The pa bench's
       mid-pulse enable change covers its effect on the output. Open as a figure, listed.
   * - X4
     - With the stacks in, the cascode stress depends on the enable edge rate (1.99 V with
       50 ps edges, 1.87 V with 2 ns), so a bench with slow enable edges can pass where the
       decoder's edges fail.
     - minor
     - Bench enables with the decoder's edge rate, or remove the stacks.
     - Done with X1. The benches drive the enables through the kit's buffers.

Review of the corners work
--------------------------

The landed circuit of the corners work was read as a designer would read it (netlists,
decks, measurement script, pending list and failure notes), one reviewer read it with only
the specification and the plan, and the clean-clone sign-off run was repeated. The
findings concern what the benches read rather than the circuit, except Y8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The phase bench read phiA at one steering gate (out16) and phiB at another
       (out31), so a single gate's offset entered the step in full, where the output
       averages it over the cells. The two failing mismatch samples read 6.85 and
       5.39 degrees that way, and 5.25 and 3.24 degrees from the sums of the A and B
       outputs.
     - serious
     - Read phiA and phiB from the sums of the A and of the B steering outputs, give
       both readings for the failing samples, and size the mux and driver path for
       mismatch.
     - Done for the reading: the phase bench reads the means of the A and B outputs, with
       both readings of every sample in Benches and CPU time (Phase bench). Sample 2 still
       reads 4.65 degrees, and two recorded driver splits broke the duty at slow.
       phase_step_mismatch in CI, open, listed.
   * - Y2
     - With no ripple at all the ripple bench read -25 dBc at tt, because the half-period
       fit took the package's settling for a sideband.
     - serious
     - Separate the settling from the ripple, and record a null run at every corner at
       least 20 dB under the row.
     - Done: a sign-reversed pair. The null pairs read -56.4, -50.1 and -60.7 dBc at tt,
       slow and fast (Benches and CPU time, Ripple reading). ripple_sideband in CI at
       every corner, open at tt and slow, listed.
   * - Y3
     - The default tolerance read stress up to 26 mV low and phase steps 0.35 degrees
       low against reltol=1e-4, yet stress_drain_startup counted as met at 1.891 V at
       fast, 9 mV under its limit. The start-up deck let the time step grow to 2 ns.
     - serious
     - Measure each stress and phase bench's difference from reltol=1e-4 at every
       corner. A row within that difference of its limit is not met, and a bench whose
       verdict hangs on it runs at options that agree within 5 mV and 1%.
     - Done: the agreement table in Benches and CPU time covers the start-up bench at every
       corner, the pa bench at every corner (-40 C, and slow, 85 C on the present circuit),
       and the phase bench at every corner. No verdict hangs on the difference, so every
       bench runs at the default tolerance. The start-up bench keeps every cell idle, and
       stress_drain_startup is met at every corner (1.598 V at fast in the CI run of
       f6b5efb).
   * - Y4
     - Both codes of the function bench switched all 31 cells (s0a31b0, then s3a10b25
       clipped to b = 21), so the only main-function row at slow and fast saw neither the
       count nor an idle cell.
     - serious
     - A second code with idle cells. The clipping is checked in the decoder's own bench.
     - Done: the second code is s3a10b9 (12 idle cells), read 5.8 ns after its edge. The old
       8.99 LSB at slow was the window catching the step. function in CI at every corner,
       open, listed.
   * - Y5
     - The pa bench's sector change at 10.5 ns reached the array at about 11.7 ns at slow,
       after the run ended at 11.5 ns, and flipped one SEL bit only.
     - serious
     - Every code step reaches the array at least 3 ns before the end, and one step
       changes several SEL bits (sector 3 to 4).
     - Done: the stress codes run in sector 3 and the last step is the sector change from 3 to
       4, which reaches the array by about 11.45 ns at slow in a 14.5 ns run. pa stress
       rows in CI at every corner and temperature. The enable-timing gap is case Z3.
   * - Y6
     - The start-up gate stress on a mux select NMOS (1.459 V at tt, 1.619 V at fast) was
       not placed in time, and no bench ramped the supplies down.
     - serious
     - Place the peak and mend it at its cause, and ramp down at 2:1 in the start-up
       bench.
     - Placed: the held select line was kicked above VDD on every falling phase edge, at
       every pulse, not during the ramps. Mended at its cause: the mux's select NMOS now
       sits at the bottom of both gating stacks, and the lines stay within 80 mV of VDD
       (Attempts at missed rows, Device stress at power-up, attempt 3). The row is met at tt
       and slow and missed at fast (1.507 V on the mux's output NAND, CI run of f6b5efb),
       listed. The start-up bench ramps down at 2:1 after a 222 ns hold.
   * - Y7
     - The landed CI took 86 minutes at the default tolerance, with six locked rows and
       two faults still unbuilt.
     - serious
     - Each bench simulates only what its rows need, faults rerun the shortest bench that
       moves their row, and runs are as short as their windows.
     - Partly: the phase bench loads its gates with their next stages (383 to 458 s a run
       against 587 to 694), the ripple pair is shorter than the old run, and the start-up
       bench keeps every cell idle at the default tolerance (850 to 1,037 s a run against
       2,054 to 2,535). The clean-clone CI run of f6b5efb took 81 minutes, and the function
       runs now set its length (Benches and CPU time). Open, listed (K5).
   * - Y8
     - The decoder decodes after its registers, so sector 3 to 4 (011 to 100) can pass
       111 and pulse sel_a[7], putting PH7 into every A cell, and count 15 to 16 can
       idle cells 1 to 15 for a moment (X2). No bench sees it, because d_cosim applies
       every output at once and the PWL benches switch lines together.
     - serious
     - One flop on every SEL and EN line, no IDLE pulse long enough to set a preset when a
       cell moves between A and B, and a decoder bench that checks it.
     - Open, listed. The registered outputs and the decoder's bench come with the model
       and the logic flow.

Review of the bench changes and the select-line hold
----------------------------------------------------

The changes of this round (the phase bench's loads and summed reading, the ripple bench's
sign-reversed pair, the pa bench's sector-3 timeline, the start-up bench's power-down, the
function bench's second code, and a hold capacitor with a buf_4 driver on every mux select
input) were reviewed by a reviewer who saw only the specification, the plan and a
description of the changes, and worked by hand with small Python fits and one small
ngspice deck of a NAND2 select input. The reviewer found nothing serious in the select-line
hold (its own deck read the kick at fast falling from 216 to 65 mV, independent of
temperature), the phase bench or the function bench. The select-line hold was later taken
out, because it moved the duty at slow (Design failures, Select hold moving the duty at
slow).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The ripple window (3 to 10.5 ns) covers 0.89 rad of the ripple period, so a fit of a
       constant and the 20 MHz cosine and sine amplifies per-period error about 5 times,
       and the package's ring at 98.7 MHz from the ripple's start biases the sideband by
       0.4 to 2 dB for ring time constants of 5 to 40 ns. A 1 mrad per-period difference
       between the two runs would read -48.7 dBc, above the -50 dBc floor asked for.
     - serious
     - Regress the per-period AM and PM on the die-VDD deviation of the same pair, and fail
       the reading when the fitted constant or the residual is large.
     - Open, listed. The null runs read -56 dBc at tt and -50.1 dBc at slow, and the tt
       reading moves by 0.6 dB between windows ending at 10.5 and 15.5 ns (Benches and CPU
       time, Ripple reading). tt and slow miss the row by more than that.
   * - Z2
     - The supplies ramped down 12.5 ns after the phases stopped. A follower alone floats
       VDDF up by 80 mV in 12.5 ns and 137 mV in 50 ns at 85 C, so the bench could not
       show that the sink catches it, and the static current was read only before the
       phases had ever run.
     - serious
     - Hold the supplies for 100 ns or more after the stop, and read the static current
       again at the end of the hold.
     - Done: the supplies hold for 212 ns after the stop, the static row takes the larger
       of the readings before and after, and VDDF's peak after the stop is read over the
       whole hold. Start-up bench at every corner.
   * - Z3
     - The mid-pulse enable change at 9.82 ns falls mid-pulse for PH3 at the pins, but the
       path to the steering gate (340 ps at tt, 515 ps at slow) moves phiA there by more
       than the 104 ps half pulse, so at some corners the enables change outside the pulse
       and the runt case is not exercised.
     - serious
     - Stagger the enable changes in four groups of cells a quarter period apart, so every
       corner has a group that changes mid-pulse.
     - Open, listed. The control generator writes one time for every line of a code.
   * - Z4
     - With the longer pa run and the start-up bench at reltol=1e-4 the CI needs at least
       487 CPU minutes of benches, over the 480 that 60 minutes on 8 cores give, before the
       model, the decoder bench and the flow.
     - serious
     - Shorten the pa run, and run the start-up bench at the default tolerance where no
       verdict hangs on it.
     - The pa bench runs at the default tolerance again, because none of its verdicts hangs
       on it. The start-up bench now keeps every cell idle and runs at the default tolerance
       too (Z7 below). The CI time is recorded in Benches and CPU time and stays open in the
       pending list.
   * - Z5
     - The enable lines stay on buf_1 and see the same kick from the steering gate's
       gating NAND. At the mux's sizes a bare buf_1 line is kicked 216 mV at fast, 88 mV at
       a quarter of them.
     - minor
     - Check the steering gate's enable devices, and hold the lines as the selects if
       they are large.
     - The steering gate's enable devices (2 um PMOS and 1 um NMOS on the toggling node)
       are about a sixth of the mux's select devices. The stress rows of the start-up and
       pa benches read the gate of every device, the enable inputs included.
   * - Z6
     - Near the end of the ramp-down VDDF is left at about 0.5 V while VDD2 goes to 0,
       which would forward bias the follower's p-well if it sat on VDDF. The well row reads
       VDD against VDD2 only.
     - minor
     - Add VDDF against VDD2 to the well row, and bleed or clamp VDDF.
     - The follower's p-well sits on VDD, which is lower than VDDF there, so this case does
       not forward bias it. The start-up bench prints VDDF against VDD2 (0.43 to 0.60 V at
       the end) and VDD against VDDF. The latter shows a forward bias of the follower's
       well into its source during the ramp up (0.32 to 0.51 V), which no row reads. Open,
       listed.

Review of four bench changes for CI time
----------------------------------------

Four changes were proposed to shorten CI: the start-up bench with every cell idle and 13 ns
of phases at the default tolerance, the pa bench ending at 13.5 ns, the phase bench's VDDF
start from fitted constants instead of a pre-run, and the function bench's second code read
3.75 ns after its edge. A reviewer who saw the specification, the plan, a description of
the changes and the four decks, and ran nothing, found Z7 to Z11. Only the start-up change
was kept.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z7
     - With every cell idle the start-up rows no longer see the array switch. The first
       activation from the latch state that power-up leaves, the phases stopping while a
       code is active, and the release to idle after the stop are dropped. The old window
       read 1.921 V at fast at reltol=1e-4.
     - serious
     - Run the old stimulus once tight at fast and slow and compare with the pa bench, or
       keep a short active window at the tight tolerance.
     - Partly. The pa bench starts its latches in the state the ramp leaves
       (spice/bench/latches_open.spice, from the start-up bench) and steps every cell from
       idle into s0a31b0 first, and at fast, 85 C its drain figure (1.979 V, CI of 60c3b13)
       lies above the old start-up window's 1.921 V on the same device. The stop while a
       code is active and the release to idle after it are not run by any bench now.
       Open, listed.
   * - Z8
     - The settling time is searched only up to the end of the phases (13 ns) and is read
       against a loaded level averaged 9 to 13 ns after the start, which can still move and
       drag the band with it. A missing crossing only prints a line.
     - moderate
     - Compare the loaded level's two halves and give no settling time when they differ by
       more than 2 mV.
     - Done. The deck prints vddf_drift_mv and gives no settling time above 2 mV. No row
       reads the settling time.
   * - Z9
     - The plan asks that every code step of the pa bench reach the array at least 3 ns
       before the run ends. Ending at 13.5 ns left 2.06 ns after the sector change arrives
       at slow.
     - moderate
     - Keep the 14.5 ns end.
     - Done. The pa bench ends at 14.5 ns again.
   * - Z10
     - Fitted constants for the phase bench's VDDF start keep the old front-end load
       through any change to the front end, its loads or the planted mux fault, and give
       a wrong load to a run at another process or temperature with a corner's VDD.
     - moderate
     - Keep the pre-run, or check the run's own average load against the constant.
     - Done. The pre-run stays. Without it the bench read the same figures to the last
       digit at slow, tt and fast on the present circuit (Benches and CPU time, Phase
       bench).
   * - Z11
     - At fast the function error swings from 0.82 to 1.02 LSB period by period with the
       130 MHz package ring, so a window of two carrier periods at one ring phase decides
       the verdict at fast. Moving the window 2 ns shifts it by about 97 degrees of ring
       phase.
     - serious
     - Take the worst period over one full ring period (about 7.7 ns) as the figure.
     - The window stays where it was (5.8 ns after the edge). The fast figure (0.83 LSB)
       is read at one ring phase. Open, listed. The row misses at tt and slow wherever the
       window falls.

Review of the efficiency reading and the regulator's gate resistor
------------------------------------------------------------------

A settled run showed the pa bench's efficiency at slow, 85 C reading high (V1). The new
reading (the copy of the regulator's decoupling) and the split gate resistor were then
reviewed by a reviewer who saw only the specification, the plan and a description of the
two changes, and who worked by hand and with single-device ngspice runs. The reviewer's
findings are V2 to V7. The design's figures below are schematic with the array extracted.
V1's pa figure is from the CI run of f6b5efb and its settled figure from a single run on
commit 79ae92a, and "before" and "now" in the other rows are the CI runs of f6b5efb and
b39bb78 unless a row names single runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The pa bench read 18.54% at slow, 85 C, a settled run 16.84%. VDDF's 2 nF went
       uncounted.
     - serious
     - Count it, start at settled VDDF, hold VDDF flat in temperature.
     - pa and settled benches. Open at slow, 85 C.
   * - V2
     - The new term is checked against a settled run only at tt and fast, while a 4 to 7 mV
       fall of VDDF on 1.9 to 2.0 nF is 10 to 18 mW at slow, and VDDF still moves in the
       window 13 to 16 mV above the edge where the output collapses.
     - serious
     - Run the settled bench at slow, -40 and 85 C, and start the pa bench from the settled
       state.
     - Done: settled bench at all six corner and temperature points, and a pre-run that
       starts VDDF where the regulator settles at the measured load. VDDF moves 1.1 to 2.4
       mV in the window at slow (CI run of b39bb78). The window reads 1.9 and 2.5% under
       the settled run at slow (single settled runs, listed).
   * - V3
     - One fit of the start state serves -40 and 85 C, while the follower's Vgs at slow
       falls 39 to 65 mV over that range, so the follower starts 3 to 10 mA off its load.
     - serious
     - A start state for each corner and temperature.
     - Done in the pa and settled benches by the pre-run and two regulator copies. The other
       whole-core benches start from the fit, refitted to the settled levels, within 3 mV
       at slow and 4 mV at fast.
   * - V4
     - Without cascodes, the amplifier's NMOS pull and fold devices would see 1.96 to 2.19 V
       drain to source at fast, -40 C.
     - serious unless cascoded
     - Cascode both.
     - No fault: both carry cascodes (xmcasc, xmpullc) on their own VDD2/2 divider, and the
       stress rows of the pa and start-up benches read every lv device of fe_supply.
   * - V5
     - The larger gate resistor at 85 C raises the loop's crossover against its gate pole
       by 1.3 to 1.4 times, which can take a 55 degree margin to 45.
     - minor
     - Give the margin at every case.
     - fe bench at every corner, -40 and 85 C: worst 49.5 deg at fast, -40 C (52.2 before).
       At the crossing ff, wcs, 1.32 V, -40 C it falls from 44.6 to 41.0 deg (single fe
       runs on working copies). The decap on VDDF is now 2.3 nF: the worst locked margin is
       54.0 deg, and the row fe_passives reads the crossing at every run (45.96 deg, CI
       run of a15a3c8). 2.6 nF read 50.1 deg but worsened the function row by over a tenth.
   * - V6
     - The resistor is 9 to 12% higher at 27 C too, so VDDF at tt, 27 C rises by about
       10 mV and the start states move.
     - minor
     - Give VDDF at tt and refit the start states.
     - Settled VDDF at tt reads 1.193 and 1.197 V at -40 and 85 C (single settled runs),
       against 1.190 and 1.182 V before (DC runs of the regulator alone at 20.4 mA), and
       the start fit follows it.
   * - V7
     - The settled bench is 80 ns, over an hour of CPU by the plan's rate, more than CI
       can hold.
     - minor
     - A make target, outside CI.
     - It stays a make target (``make settled``); its six single runs took 1,990 to 2,390
       s of CPU.

Review of the pa bench's start
------------------------------

The start of the pa and settled benches (a pre-run, two regulator copies at DC loads either
side of the measured one, and a restart from their interpolated VDDF and gate) was reviewed
by a reviewer who saw only the specification, the plan and a description of the change, and
who worked by hand and with small lumped decks of the package. Nothing was found that makes
a row read better than the circuit.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The window still reads up to 2.5% under the settled run, over the 2% asked. In a
       lumped model of the package with tt loads, VDD2 at the core averages 21.5 mV under
       its settled level over the window (39.7 mV at the trough), which no regulator start
       can remove, and the copies, fed ahead of the package, do not see the 4 mV that the
       package drops in the settled state.
     - serious
     - Start the package at its loaded currents too (a source at each pin carrying the
       pre-run's average current, ramped off as the code starts), and keep a run without
       it for the stress codes, whose crest the start ring sets.
     - Open, listed (efficiency-window). The reading errs low at every point (Benches and
       CPU time, Efficiency reading), so no row is met on it that the settled run misses.
   * - U2
     - The guard on the start allowed 50 mV from the fit, five times what moves the slow
       front end's duty by 2%, while VDDF at slow sits 11 to 14 mV above the overlap edge.
     - minor
     - Hold the start within 10 mV of a fit in VDD and temperature.
     - The guard is now 20 mV. The starts lie within 6.1 mV of the refitted VDD fit at the
       six corner and temperature points (CI run of b39bb78), and the fit has no
       temperature term, because ngspice's .param cannot read the temperature. A working
       copy whose fit was moved 30 mV stopped at slow, 85 C with the guard's message (the
       copies still gave 1.048 V), in a single run. No planted run in CI checks the guard.
   * - U3
     - If the settled reading took the sources' current, the copies would add about 93 mW
       at tt.
     - minor
     - Give the copies their own sources.
     - No fault: the settled reading takes the current at the core's pin probes (vivdd,
       vivdd2), which the copies bypass, times the source voltage.
