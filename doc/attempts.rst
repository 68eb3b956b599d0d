Attempts at missed rows
=======================

A row that the benches miss gets at most three recorded design attempts before it stands
as pending with its best figure, and the next part of the work goes ahead. This page counts
the attempts at each row that is open today, in the order they were made, with the change
and the row's figures at every corner where they were run. The detail of each attempt sits
in the document named beside it. Changes to a bench that only make it read what its row
says are not attempts, because the circuit stays the same.

Every figure is from the schematic with the output array extracted, unless a run says
otherwise.

Peak power and efficiency at slow, -40 C
----------------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slow, -40 / 85 C
     - tt, -40 / 85 C
     - Fast, -40 / 85 C
     - Run, detail
   * - Before
     - first-cut gate drive, front end mended
     - 3 dBm, 2.5%
     - 16.9 to 17.3 dBm, 18.8 to 20.7%
     - 18.2 to 18.5 dBm
     - CI run of 4ccf8d7
   * - 1
     - 8 um first-stage pull-up in the high driver (not kept)
     - 13.0 to 13.3 dBm, 12.9 to 13.5%
     - 17.9 to 20.2%, 256 mW
     - not run
     - single pa runs after the CI run of 4ccf8d7 (Design failures, Output stage starved
       at slow)
   * - 2
     - non-inverting level shifter with kick drivers, one-inverter high driver, seven-stage
       low chain (kept)
     - 14.69 / 15.10 dBm, 17.60 / 18.60%
     - 17.31 / 17.18 dBm, 20.34 / 19.54%
     - 18.46 / 18.34 dBm, 19.98 / 19.01%
     - pa bench of commit 95270b6, default tolerance (the same circuit read 14.7 / 15.1,
       17.3 / 17.2 and 18.5 / 18.3 dBm in the CI run of 8bdbadd)

Two attempts are recorded. Slow, -40 C lacks 0.31 dB of power and 0.40 points of
efficiency, and both rows stay pending with these figures.

Device stress in operation
--------------------------

Three attempts are recorded (Device stress: three recorded attempts): Miller slew control
on both sides, Miller on the low side, and keepers on the off side's mid-nodes (kept). The
stronger gate drive of the power attempt above then raised the excursion. With the sector-3
codes of the pa bench (commit 95270b6, default tolerance, with reltol=1e-4 where named):

.. list-table::
   :header-rows: 1

   * - Row
     - Slow, -40 / 85 C
     - tt, -40 / 85 C
     - Fast, -40 / 85 C
   * - stress_gate (V)
     - 1.353 / 1.390
     - 1.539 / 1.576 (1.544 at -40 C, reltol=1e-4)
     - 1.692 / 1.727 (1.701 at -40 C, reltol=1e-4)
   * - stress_drain (V)
     - 1.656 / 1.646
     - 1.896 / 1.886 (1.914 at -40 C, reltol=1e-4)
     - 2.063 / 1.979 (2.087 at -40 C, reltol=1e-4)

Both rows stay pending with these figures. A review (case W1) found that the first attempt
lacked break-before-make, so the three attempts do not yet show the rows out of reach.

Device stress at power-up
-------------------------

The start-up gate stress at tt and fast sat on a mux select NMOS (Design failures, Select
lines kicked above VDD by the mux).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slow
     - tt
     - Fast
     - Run
   * - Before
     - 
     - 1.284 V gate, 1.539 V drain
     - 1.460 V gate, 1.704 V drain
     - 1.622 V gate, 1.921 V drain
     - start-up bench of commit 0028035 at reltol=1e-4
   * - 1
     - 75 fF cap_cmim on every mux select input, select lines on buf_4 cells (dropped)
     - phase bench: duty 63.5 to 67.0%
     - phase bench: duty 51.3 to 51.7%
     - phase bench: duty 50.0 to 50.2%
     - mux-only deck and phase bench at slow, tt and fast on commit d648ece
   * - 2
     - select NMOS at the bottom of both gating stacks, one 6.5 um select PMOS, 17.5 um phase
       pull-ups (replaced by 3)
     - phase bench: 2.08 deg, duty 47.5 to 51.3%
     - phase bench: 2.44 deg, duty 49.3 to 50.3%
     - phase bench: 1.99 deg, duty 48.5 to 48.9%
     - mux deck and phase bench on commit bae2d5e
   * - 3
     - attempt 2 with the first OR level pairing phases 180 degrees apart (kept)
     - phase bench: 0.86 deg, duty 49.3 to 50.7%
     - phase bench: 1.31 deg, duty 49.4 to 49.8%; start-up: 1.356 V gate, 1.484 V drain
     - phase bench: 1.50 deg, duty 48.5 to 48.6%; start-up: 1.507 V gate, 1.598 V drain
     - mux deck and phase bench on commit b7eb025, start-up bench on commit 531b3a5

Attempt 1 held each select line within 83 / 69 / 54 mV of VDD at fast / tt / slow in a
mux-only deck (one mux and its phase driver, ideal VDDF at VDD), against 287 / 252 / 199 mV
on the bare buf_1 line, with the same select edge delay. On the phase bench it moved the
duty at the steering gates at slow from 49.8 to 51.7% to 63.5 to 67.0%, because the mux
pull-ups had been centred with the kick present, and with 10 or 11 um pull-ups instead of
13 um the pulses vanished at slow. It was dropped before the start-up bench ran it (Design
failures, Select hold moving the duty at slow).

Attempt 2 mends the kick where it starts. The gating NAND's select NMOS sat on top of one
of its two stacks, with its drain on the gated node, so every rising gated edge pulled the
select line up through that device's channel and the select PMOS's overlap. Both stacks now
have the phase NMOS on top. The select PMOS only holds the gated node of a deselected path,
so it shrank from 13 um to one 6.5 um device, and the phase pull-ups grew from 13 to 17.5
um to centre the duty at slow again. In the mux deck (Benches and CPU time, Mux deck) the
kick on the held line fell from 288 / 248 / 194 mV to 79 / 73 / 63 mV at fast / tt / slow.
The phase bench met every row at every corner, but its step error rose from 1.27 to 2.44
degrees at tt, with the steps alternating between about 44 and 46 degrees from sector to
sector (Design failures, Even and odd sectors after the select fix).

Attempt 3 keeps attempt 2 and pairs phases 180 degrees apart in the mux's first OR level
(0 with 4, 1 with 5, 2 with 6, 3 with 7). The alternation is gone, and the step error is
0.86 degrees at slow, 1.31 at tt and 1.50 at fast (1.75, 1.27 and 1.12 before). The
phase-bench runs are schematic at the default tolerance, with ``--samples 0``. On the
start-up bench (commit 531b3a5, the mux of attempt 3 with the shortened bench from main,
default tolerance, schematic with the array extracted) SELB1 now peaks at 1.277 V at tt and
1.402 V at fast. The row is met at tt (1.356 V on ``xmuxb.xmor15nb1``, gate to source) and
missed at fast (1.507 V on ``xmuxb.xmor0to7nb1``, gate to drain). That device is the one
that attempt 1's start-up run found under the select kick (1.506 V), and attempt 3 does not
change it. Its gate is the held half of the output NAND (``quadb2637`` in sector 0), which
sits on top of one stack just as the select NMOS did, and VDDF stands at 1.407 V at fast
before the phases start, 82 mV above its loaded level. The peak was not placed in time, so
how much of it is the held input's kick, the drain's dip below VSS and VDDF's no-load level
is not known. The slow start-up run was not made. Three attempts are recorded, and the row
stays pending at fast.

The drain figures are now a steering gate's NMOS, because the shortened bench keeps every
cell idle (``xcell21.xsteer.xmdona1`` at tt, ``xcell3.xsteer.xmanb2`` at fast).

Phase steps in the mismatch run
-------------------------------

Both attempts are in Benches and CPU time (Phase-step mismatch attempts). On the summed
reading, before any attempt, sample 2 of 8 read 4.65 degrees (1.88 to 4.65).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Samples
     - Slow
     - tt
     - Fast
   * - 1
     - drivers split eight ways, mux NAND2 in four stacks (dropped)
     - sample 2: 3.41, sample 5: 2.18 deg
     - 15.2 deg, 18.6 to 37.0% duty
     - 1.14 deg
     - not run
   * - 2
     - driver split limited to 1.5 um fingers (dropped)
     - sample 2: 2.82, sample 5: 2.03 deg
     - 8.71 deg, 50.2 to 63.8% duty
     - 1.18 deg
     - not run

Two attempts are recorded. Both passed the failing sample but broke the duty at slow.

Ripple sidebands
----------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Slow
     - tt
     - Fast
     - Run
   * - 1
     - regulator's cascode gates on their own VDD2/2 divider instead of VDD
     - not run
     - no change (-27.8 to -27.96 dBc on the old single-run fit, which could not be judged)
     - not run
     - supply block's working copy of commit 4fd39e9 (Design failures, Ripple bench reading
       its own settling)

On the mended bench (a sign-reversed pair, Benches and CPU time, Ripple reading) the row
reads -26.4 dBc at tt, -20.6 at slow and -32.7 at fast (single-bench runs on the working copy
of commit d2125d4). One attempt is recorded, and it was judged on a bench that could not
tell the ripple from the settling.

Whole-circuit function
----------------------

No design attempt is recorded. The bench now reads a second code with idle cells
(s3a10b9), and the old 8.99 LSB at slow came from the bench's window (Benches and CPU time,
Function bench). On the mended bench the row reads 1.20 LSB at tt, 3.70 at slow and 0.83 at fast (CI run
of commit 60c3b13).
