Design failures
===============

Each entry gives what failed, why, and what was changed. Runs are at tt unless stated.

Level shifter output tapped from the wrong latch node
-----------------------------------------------------

The first cut took OUTH from ``x``, which the second input stage pushes. On a rising
input the latch node was pushed one stage later than on a falling input, so the high
chain was 86 ps slower on one edge than the other (single-cell run, ideal 60 ps input
edges). OUTH is now buffered from ``xb``, which the first input stage pushes on both
edges, and the asymmetry fell to about 40 ps, which the skewed high chain absorbs.

Idle preset too slow to release
-------------------------------

The first preset pulled a node ``p`` down against a 2 uA PMOS load whenever the cell
was idle. After IDLE fell, ``p`` needed about 1.5 ns to climb back, and ``mpre`` fought
the latch for three carrier periods, so a newly enabled cell put out a wrong edge.
A cascoded DCVS pair replaced it, but its PMOS cascodes stop the pulled side near
VDD + \|Vtp\|, so the cross pair got only 0.7 V of drive and still took 2 ns. The
internal nodes of the off stack also drew charge from ``p``. The fix is a 20 fF
capacitor from each input phase of IDLE onto the pair, which flips it within 150 ps,
with the DC stacks only holding the state (and setting it at power-up).

Low chain faster than the high side
-----------------------------------

With a plain three-stage taper, Mn1 turned off 130 ps before Mp1 turned on, and on the
other edge both were on together for 40 ps. Two slow inverters (0.3 um channels) were
added at the front of the low chain, and the last stages of both chains were skewed,
leaving 15 to 25 ps of dead time on each edge in the single-cell run.

Narrow steering pulses lost in the level shifter
------------------------------------------------

In the first whole-core run with stand-in front-end blocks, the steering output had a
38% duty cycle, and the coupled edge on ``xb`` reached only 2.2 V before the next edge,
so Mp1 never turned on. In the single-cell run the level shifter passes high pulses
down to about 100 ps and loses 60 ps pulses. The front end must deliver close to 50%
duty at the steering gates.

Level-shifter latch left fighting the preset after power-up
------------------------------------------------------------

The power-up run starts every latch in the Mp1-on state. With a 1 um ``mpre`` the preset
pulled ``xb`` only to 1.41 V against the latch NMOS, so each cell drew about 60 uA from
VDD2 for as long as it stayed idle (1.26 mA static at tt for 31 cells), and the PMOS
cascode of the preset stack saw 1.95 V drain to source. ``mpre`` is now 3 um, which flips
the latch from the worst state in a single-cell run (2 um was the least that did).

Whole-core benches drifting with VDDF
-------------------------------------

The first ripple run at tt read -13.9 dBc. The output phase fell steadily by about 230
degrees over the 25 ns fit window. The benches started from an operating point with no
front-end load, where the open-loop follower leaves VDDF near 1.49 V, and VDDF then sank
toward its loaded 1.21 V with a time constant of about 10 ns, slowing the muxes and
drivers as it went. The whole-core benches now start VDDF at VDD2/2 (.ic), close to the
loaded level at every corner. The phase bench sets its own start from a pre-run. The
unloaded rise itself is still open (second review, S2).

Front-end pulses lost at slow
-----------------------------

The NAND PMOS in the mux was weak against the split NMOS stacks, so a 208 ps pulse
shrank to 139 ps at the mux output and vanished in the phase driver at slow. The NAND
PMOS was doubled to 12 um per input and the driver's last PMOS made 2.6 times its NMOS.
The driver was also doubled because it reached only 0.95 of 1.07 V on the loaded line.

Phase bench reading the old path at slow
----------------------------------------

SEL changed a quarter period before each window, but the path from PH to the steering
output is 750 ps at slow, so the measured period still carried the previous sector. SEL
now leads each window by 0.7 period.

Phase bench drift from the VDDF start
-------------------------------------

A fixed starting voltage for VDDF needed retuning after every sizing change, and a wrong
one showed up as up to 11 degrees at the sector 7 to 0 step at tt. The phase bench now
measures the average front-end load in a short pre-run, finds the settled VDDF from an
operating point with that load, and starts there.

Slow-corner phase steps lost at the SEL change
----------------------------------------------

At slow the mux outputs stayed low for about 1.5 periods after each sector change and the
surviving pulses were 156 to 180 ps wide. A run with the mux outputs, lines and SEL lines
saved (phase bench at slow, schematic, on a working copy of commit 4fd39e9) showed that the
paths were not at fault: PH to the mux output took 337 to 344 ps on all eight inputs of
both muxes, with A and B within 1 ps. The kit buffers on SEL cross 50% about 200 ps late
and take about 250 ps to swing, so every sector change loses one pulse on each side, and
the first full pulse after it is about 36 ps narrow. With sectors of exactly three periods
and the selected phase moving an eighth of a period a sector, the narrow pulse drifted 48
ps later each sector and reached the measured period by sectors 6 and 7, which read 19%
duty and 53.6 degrees. The sectors are now 4 1/8 periods long, so SEL meets its new phase at
the same point in every sector, and the window opens 1.6 ns after the change. The same
bench at slow then reads 1.70 degrees and 50.3 to 52.1% duty, with no change to the
circuit.

Control-line times rounded together
-----------------------------------

The control generator printed PWL times with five significant digits, so an edge at
1.13 us and its end 50 ps later printed as the same time, and ngspice warned of
non-increasing PWL points in the power-up run. Times are now printed with nine digits,
and a test covers times near 1 us.

fe_supply first cut 63 mV high
------------------------------

Drain-induced barrier lowering in the wide follower put VDDF 63 mV above VDD2/2 at the
18 mA load. The replica width was retuned to 2.5 um.

Decoder outputs left unconnected in the function bench
------------------------------------------------------

The co-simulation include named its outputs ``sela_in0`` and ``ena_in1``, while the control
buffers read ``sela0_in`` and ``ena1_in``. Nothing flagged the floating buffer inputs, and
the first whole run at tt showed a burst of output before reset and none after it
(code_error_lsb of 23,600). The include now uses the buffers' names, and a stand-alone
co-simulation run shows every checked output at its expected level.

Operating point fails at slow and in mismatch
---------------------------------------------

At slow (-40 C) and in 6 of 8 mismatch samples at tt, ngspice stopped at the first time
point with "timestep too small" on an isolbox diode around the fe_supply replica. With gear
at the default tolerance and KLU (see Benches and CPU time), the pa, phase, ripple and
function runs at slow passed their operating point, and the start-up run at slow passed
with ``.option rshunt=1e12``. Three samples of the phase bench still stopped, and the
message named the follower's isolbox. That name is only the device that failed last: with
rshunt or with the follower gate set, every node still went to NaN, while fe_supply alone
with the same seed converged at once. The cause was the 31 level-shifter latches, which are
nearly symmetric and so undecided in some samples. The phase bench now sets each latch to
the state that a low input leaves, with ``.ic`` for the transient and ``.nodeset`` for the
pre-run's plain operating point (``op`` ignores ``.ic``). Both are needed.

Function bench reading the turn-on transient
--------------------------------------------

With its decoder connected, the function bench read 2.87 LSB at tt (s3a10b21 against the
gain of s0a31b0). Steady runs of the sim bench at tt (schematic, reltol=1e-4), each
read over the same window, put the sector rotation at +1.2 degrees for s3a31b0 and s3a0b31 and +1.4 degrees for
s4a31b0, and s3a10b21 within 0.06 LSB of the code law. So the error came from the bench.
d_cosim holds the decoder outputs at 0 until the first event, so until reset at 0.3 ns
no select was high and the front end drew nothing. The follower, started at VDD2/2 with
its loaded current, charged VDDF by 19 mV in that first nanosecond, and VDDF then decayed
with the follower's 8 ns time constant. The package and decoupling also rang for about
6 ns after the array started at 2.75 ns. Code 1, read from 5 to 6.7 ns, sat 4.5 degrees
ahead of its settled phase.

Reset now falls at 10 ps, so the selects and the front-end load come up within about
0.4 ns, and code 1 is read in the two periods before the second clock edge, 11 ns after
the array starts. The bench is also 2.1 ns shorter. At tt a single-bench run of the
schematic with reltol=1e-4 reads 0.66 LSB (0.69 in the CI run), of which about 1.1 degrees of phase
(0.56 LSB) and 0.3 LSB of amplitude are still settling 2.3 ns after the code change. VDDF still overshoots by 12 mV during the first 0.4 ns, which is
for the regulator and the loaded start of every bench to remove.

Level shifter losing pulses at slow, -40 C
------------------------------------------

The phase bench at slow read 34.8 degrees because no pulse reached the high chain. Run
alone at slow with a steering gate in front, the shifter's first input stage took 150 ps
to swing ``a`` across the 30 fF coupling cap, so ``xb`` rose slowly and peaked at 1.97 V
against 2.16 V. The 0.5 um buffer NMOS behind it then never pulled ``xbb`` down, and
OUTH stayed near VDD. A stronger restore latch made it worse, because it fought the kick.
Both input stages are now twice as wide, ``xb`` has a 45 fF cap for the extra load of the
buffer and preset, and both buffer NMOS are wider. OUTH now swings rail to rail at every
corner for 190 ps pulses.

Front-end duty at slow, -40 C
-----------------------------

With the front end alone (sector held, window after 1.9 ns), the steering outputs at slow
were high for 44% of the period: the mux gave 43.9%, the driver added 2.5% and the
steering gate took 2.5% back. Widening the driver's last PMOS moved tt and fast but not
slow. With the first-cut follower, 16 um NAND pull-ups in the mux brought slow to 52.1%,
tt to 52.8% and fast to 51.7% in the same runs. The regulator then held VDDF at slow
29 mV lower (1.05 V), and the same sizes gave 61 to 67% and lost pulses in the level
shifter: at slow, -40 C the duty moves by about 3% for every 10 mV of VDDF and by about 5%
for every um of pull-up. The pull-ups are now 13 um, which gave 50.6 and 49.8% at slow and
50.7 and 49.4% at tt with the regulator (frontend bench). The phase bench prints the worst
duty over all sectors, and two project rows hold it inside 45 to 55%.

Front-end regulator: false operating point with the follower well on VDDF
-------------------------------------------------------------------------

With the follower's isolated p-well on VDDF, ngspice's operating point at fast with no load
settled on a false solution drawing 57 mA, with the isolbox diode's inner node at -10 V.
The well is now tied to VDD, which sits within 0.1 V of VDDF, so the body effect stays
small, and the operating point converges at every corner. At zero supply at slow the same
diodes stopped the start-up run's operating point (K1). ``uic`` avoided it but started the
run at 2 ps, which the stress check refuses, so the start-up bench sets
``.option rshunt=1e12`` instead.

Front-end regulator: amplifier loads on VDDF and leakage at fast
----------------------------------------------------------------

The first error amplifier had its loads on VDDF. When VDDF rose, the reference side went
into triode and the loop locked VDDF at 1.8 V at fast. The loads now go to VSS, with a
cascoded copy into the gate. At fast with no load, subthreshold leakage in the gate-drive
mirror kept the follower on and pushed 2 mA into the sink, so a reference-side pull-down
was added on the gate.

Decoupling leakage against the static row
-----------------------------------------

The start-up run at fast read 1.6 to 2.6 mA of static current. An operating point of the
decap block alone at fast, 85 C gave 0.85 mA from VDD and 0.10 mA from VDD2: the NMOS
stack from VDD to VSS leaks about 340 uA per nF there, against about 34 uA per nF for
PMOS. Both stacks are now PMOS, and the block draws 0.17 mA at fast, 85 C.

Slew control that cannot hold across corners
--------------------------------------------

The first stress attempt put Miller capacitors from each switch node to GN and GP and drove
the gates with a weak current, then a late strong stack. At fast, -40 C it held the
top plate under 61 mV/ps, but the same weak current gives about 13 mV/ps at tt, and Mp1's
250 fF gate needs about 100 ps to reach the plateau. The low side turned on while Mp1 was
still on, and the pa bench at tt read 9.3 dBm and 3.7%. With the late stack's gate on the
GP side, its gate was also bootstrapped to 3.1 V (1.78 V to its bulk), so the late device
was moved to the rail side. The drivers went back to the first cut, and the keepers of the
third attempt were kept (see the stress attempts).

Output stage starved at slow, -40 C
-----------------------------------

With the front end mended, the pa bench at slow still read about 3 dBm and 2.5%, and the
array bench (pulse-fed steering outputs, real level shifters and drivers) 13 dBm. A
single cell at slow (steering gate, level shifter, both drivers, 208 ps pulses) shows the
cause: the high driver's skew (4 um pull-up against 8 um pull-down in its first stage,
set so that Mp1 turns off early) leaves GP low for only 115 ps, and in that time GP falls
only to 1.47 V, so Mp1 sees 0.69 V of gate drive against VDD2 = 2.16 V and hardly
conducts. The same cell gives GP low for 128 ps at tt and 146 ps at fast. With an 8 um
pull-up the single cell gives 212 ps and a full swing at slow, 185 ps at tt and 182 ps at
fast. On the whole core (pa bench, single runs after the CI run of 4ccf8d7, extracted
array) the 8 um pull-up lifts slow to 13.0 to 13.3 dBm and 12.9 to 13.5%, still under both
rows, while tt drops to 17.9 to 20.2% and draws 256 mW instead of 225 mW, because Mp1 now
overlaps Mn1. It is not applied. The high chain needs its turn-off kept early while its
turn-on is made stronger, and slow needs more than this.

A single-cell deck (one steering gate on VDDF, level shifter, both drivers, one slice and a
thirty-first of the match) reproduced the whole core: 2.4 dBm at slow, 16.5 at tt. Fed
from a 500 ohm pulse instead of the steering gate, it gave 12.8 dBm, as the array bench
did. Four things lost the slow corner. The steering gate's edges take 110 to 140 ps at
slow, and the level shifter's 3 um first stage drove its 45 fF coupling cap straight off
them, so xb topped out 0.2 V under VDD2 and OUTH swung only 1.05 to 1.94 V. The 0.3 um
stages of the low chain left GN at 0.87 V, and the high driver's skewed first stage never
finished its edge into 44 um of gate. The level shifter now has a small input stage
(the same gate area on the steering output as before) and wide kick drivers behind it
(12 um into 84 fF on xb), which makes it non-inverting. The high driver is one inverter
(29 um PMOS, 11 um NMOS) and the low chain seven short-channel stages ending in 22 um and
20 um. Tried on the way: an 8 um input stage on the steering output (every pulse lost at
slow), a 41 fF cap on xb or a heavier xb buffer (the kick fell short), a 0.5 um restore
latch (it fought the kick), 12 um turn-on stages (130 ps edges, about 1 dB lost), pulse
shrinkers for dead time (45 ps at tt, the whole pulse gone at slow) and 0.3 um delay
stages (pulses lost at 53% duty). The pa bench then read 14.6 dBm and 17.3% at slow,
-40 C, 15.1 dBm and 18.5% at slow, 85 C, 17.3 dBm and 19.9% at tt and 18.3 to 18.5 dBm
at fast (single runs on the drive block's working copy of commit 4fd39e9, extracted
array). The switches now overlap by 12 to 47 ps instead of leaving dead time, because every
skew that opened dead time at tt starved slow, and the faster switch edges add 0.08 to
0.11 V to the gate stress at tt and fast.

Drawing the array with the kit's Magic generators
-------------------------------------------------

The kit's via5 helper rejects a correct box when the units are microns (it halves the box
width through its unit conversion), so via5 and Metal6 are painted directly. Gate stubs
that ended between the generator's via tabs left Metal2 notches (M2.b), and the decap's
source and drain vias sat 0.105 um from the gate bar, so both now cover the whole bar or
90% of the finger. Magic places contact cuts on a fixed grid, which put them at the edge
of narrow tap strips (Cnt.c, M1.c1), so diffusion and Metal1 grow 0.15 and 0.1 um around
them. Full-height vias on every column put 1.35 pF between out and pmid across the array;
half-height Via1 brought it to 0.75 pF. For the keepers, the isolated well's tap moved in
from the buried layer's edge (nmosi.b), a 0.7 um n-well band was painted inside the ring
(nmosi.d), and the isolated well moved away from the PMOS keeper's n-well (NBL.c, NBL.d).

Efficiency read with the charge of the decoupling
-------------------------------------------------

The first cut took the decoupling's charge change as C dV out of the pin power, with a
fixed 3.1 nF. On the same circuit that read 20.4% at tt where an 80 ns settled run gives
18.5%, because the MOS capacitance is not fixed and the damped part lags its terminals.
The pa bench now subtracts the power at the decoupling's own terminals, which agrees with
the settled run within 0.5% at tt and 1.1% at fast (Benches and CPU time).

Idle preset stuck at slow, -40 C
--------------------------------

The start-up run at slow read 2.22 V of gate stress on the cross PMOS of a level
shifter's preset (``xmx``, gate to drain), and 0.95 mA of static current (schematic,
with the array extracted, single run on commit 44743f5). A single-cell
power-up (steering gate, level shifter and both drivers, 1 us ramp, IDLE falling at
1.13 us; schematic decks with the kit's corner libraries in a working folder) showed the
cause. The preset's stacks stopped the pulled node at VDD + \|Vtp\|,
which at ss, -40 C and VDD = 1.08 V is 1.89 V, above the 1.56 V that the cross PMOS needs
to turn on. So the pair never flipped, ``pb`` floated near VDD, each cell drew 23 uA from
VDD2 where the cross PMOS fought the stack, and the release kick took ``pb`` to 0.1 V.

The preset is now a weak latch on VDD..VDD2 whose NMOS (to VDD, in the isolated p-well)
hold the low side at VDD, so no node leaves the high domain. With the cascoded stacks kept
beside it, the single cell stayed within 1.39 V on every gate, but a review of the change
(X1) found that a stack turning on while its node still sits at VDD2 puts 2.0 V or more
across one cascode at ff, so the stacks are gone. The coupling caps set the latch on every
IDLE edge, and two 6 fF caps (``p`` to VDD, ``pb`` to VDD2) with the same coupling caps
set it during the ramp. Tried on the way: NMOS-only stacks drew 1.5 to 3.7 uA a cell
through the latch, and stacks of devices longer than 5 um left floating inner nodes that
read several volts. The same bench with VDDF arriving 0.6 us late woke the latch in the
wrong state (1.62 V at slow, 2.0 V at fast on the cross PMOS; the start-up run at fast
on a working copy read 1.89 V on the main latch), because IDLE came from the VDDF-powered steering gate and
stayed low while its inverse rose with VDD. The idle flag of the steering gate now runs on
VDD, so IDLE rises with the ramp. ``mpre`` is 0.6 um instead of 3 um: with ``p`` now
at VDD it is strong enough to set the main latch from the wrong state, and at 3 um it held
the main latch against the first kicks after release (1.92 V across it at fast). The
single-cell bench is now ``benches/preset.sp`` (``signoff sim ... preset``; no row uses
it). Run at slow, tt and fast on commit d041ec5 (schematic), the latch wakes idle with VDDF 0.6 us
late, releases, re-arms and releases again, the widest swing across the preset's devices
and the main latch is 1.13, 1.24 and 1.38 V, and the cell draws under 0.2 uA once settled.
A working copy with a 20% stronger cross PMOS on the wrong side also woke idle. In that
bench at slow, GP falls only to 1.96 V: the single steering gate, fed from a 100 ohm
source, gives 46.6% duty there, under the roughly 47% that the new drive needs at slow,
where the whole core's front end gives 50.9 to 52.1% (phase bench). That thin duty margin is
listed.

Preset latch left undecided by the operating point
--------------------------------------------------

Without its stacks the preset latch has no DC drive, so the pa bench's operating point
(every cell idle at s0a0b0) left some latches in the released state. At the first release
the kicks then pushed an already released latch past both rails, and the pa bench at slow,
-40 C read 1.80 V on ``xcell12.xls.xmx`` (single run on commit 1d426c1, schematic with the
array extracted). Power-up sets these latches to the idle state, as the start-up bench
shows, so the whole-core benches now start every level-shifter latch in that state
(spice/bench/latches_core.spice and latches_open.spice). The same run then read 1.35 V
(commit 8bdbadd). One start-up run at slow on a working copy with an intermediate circuit (the
latch preset with its stacks and the idle flag on VDD) stopped at 408 ns with "timestep too small" on the
follower's isolbox; the start-up runs of the final circuit pass at every corner.

Ripple bench reading its own settling
-------------------------------------

With the regulator in, the ripple bench read -27.8 dBc at tt, against -38.7 with the
first-cut follower. The regulator alone (.ac at 20 MHz, full load, each VDD connection on
its own source) passed 0.044 of the VDD ripple to VDDF: 0.027 through the cascode gates
of its amplifier, which sat on VDD, and 0.020 through the follower's well. The cascode
gates now sit on their own VDD2/2 divider (6 uA), and the fe bench prints the rejection,
now 33 to 38 dB at 20 MHz over the corners (VDDF moves 0.33 to 0.61 mV for 25 mV on VDD,
against the 3.4 mV allowed). The follower's well stays on VDD, because on a divider or on
VDDF it gave 2 or 3 false operating points in 135 over corners, supplies and loads.

That did not move the figure (-27.96 dBc at tt), and a copy of the bench with no ripple
at all read -25.3 dBc. VDD at the core still drifts by about 14 mV between 3 and 8 ns
while the package and decoupling settle, and the half-period fit (a constant and a slope
beside the 20 MHz terms) cannot tell a curved drift from the ripple, because over half a
period the cosine term is 98% correlated with the slope. Subtracting the no-ripple run
from the ripple run gives -30.3 dBc for the upper sideband before the divider and -30.7
after it, with 3.6% AM from the output stage now as large as the 2.1 ps of PM. The bench
needs a full ripple period (about twice its CPU) or a run with the ripple's sign reversed
to cancel the drift. All runs at tt on the schematic with the array extracted, on the
supply block's working copy of commit 4fd39e9.

Phase drivers as single devices
-------------------------------

Read from the summed steering outputs, sample 2 of the phase bench's mismatch run still
missed the step row with 4.65 degrees (working copy on commit a9ceb04, schematic, tt). The
mux and driver outputs of the same run put most of it in the phase drivers, which added 3.7
degrees of A-B offset in every sector, and 2.1 degrees rms over the eight samples. Each
driver stage was one device with several fingers, and the kit draws one length mismatch
per device whatever its width, so nothing averaged. The muxes were already split four
ways for the same reason. Two splits of the driver devices at the same total width both
made the drivers about 27 degrees slower and pushed the steering-gate duty at slow, -40 C
out of 45 to 55% (Phase-step mismatch attempts in Benches and CPU time), so the drivers
are unchanged and the row is open.

Select lines kicked above VDD by the mux
----------------------------------------

The start-up bench's gate stress (1.460 V at tt, 1.622 V at fast, limit 1.45 V) sits on the
select NMOS of the 8:1 muxes (``xmuxb.xmsel1nb1`` at tt, ``xmuxa.xmsel0nb1`` at fast). It
is not a power-up effect: the selected line (SELB1, SELA0) holds VDD through both ramps
and rises 0.26 V (tt) to 0.30 V (fast) above it on every falling edge of its phase, when
the NAND's gated node rises to VDDF and couples through the select PMOS and the select
NMOS on that node into a line that a kit buffer drives. The pa bench sees the same kick
under its larger array stress. The fix belongs in the mux or its select drivers (a stiffer
driver, or local capacitance on each select input). Runs: start-up bench at tt and fast,
commit 0028035 at reltol=1e-4, schematic with the array extracted.

The same runs read 1.921 V of drain stress at fast (``xarray.xs31_xmn2``, limit 1.9 V), where
the default tolerance had read 1.891 V. The row is open on the tighter reading.

Follower well forward biased during power-up
--------------------------------------------

Early in the 1 us ramp VDDF trails VDD, and the cause has not been traced. VDD leads VDDF
by up to 0.51 V at slow, 0.42 V at tt (0.38 us into the ramp) and 0.32 V at fast, which
biases the follower's p-well (on VDD) into its n+ source (on VDDF). The project's well row
reads VDD against VDD2 only and stays under 0.5 mV. No fix has been tried. Runs: start-up
bench at slow, tt and fast, commit 0028035 at reltol=1e-4, schematic with the array
extracted.

Drain stress at tt on the sector 3 codes
----------------------------------------

With the stress codes moved to sector 3 and the sector change from 3 to 4, the pa bench
reads 1.914 V of drain stress at tt, -40 C on ``xarray.xs29_xmp2`` at reltol=1e-4 (1.896 V
at the default tolerance, 1.886 V at 85 C), where the sector 0 timeline read 1.85 V. The
row (1.9 V) is now open at tt as well as at fast. The step that sets the peak has not been
placed in time. Runs: pa bench at tt, commit 95270b6, schematic with the array extracted.

Ripple sidebands above the row at tt and slow
---------------------------------------------

With the settling cancelled by the reversed-ripple pair (Benches and CPU time, Ripple
reading), the ripple bench reads -26.4 dBc at tt over 3 to 10.5 ns (-27.0 dBc over 3 to
15.5 ns) and -20.6 dBc at slow, against -30 dBc. Fast reads -32.7 dBc. The no-ripple floor
lies about 30 dB under these figures, so the sidebands are the ripple's own. The output
phase moves by about 0.067 rad (4.4 ps) peak for 25 mV on VDD at tt, which alone gives
about -29.4 dBc, and the amplitude by up to 0.8%. At slow the phase moves by 0.12 rad (7.8
ps) and the amplitude by 4%. The budget was 4.2 ps in all, with the cells' residual under
1.5 ps (Pawcap architecture, Ripple and phase). Which block carries the PM has not been
probed yet, because the bench saves only the output. The candidates on VDD are the level
shifters' input stages, the low drivers and the cascode gates of the output stack. Runs on
the working copy of commit d2125d4, array extracted, the rest schematic.

Select hold moving the duty at slow
-----------------------------------

To stop the kick on the select lines, each mux select input got a 7 x 7 um cap_cmim (about
75 fF) to VSS and the select lines a buf_4 driver. A deck of one mux with its phase driver
(ideal VDDF at VDD, bench phases, buf_1 or buf_4 on the held line) read the kick at fast,
tt and slow as 287, 252 and 199 mV on a bare buf_1 line, 77, 57 and 41 mV with an 8.2 um
cap on buf_1 (but the select edge took 660 ps at slow instead of 201 ps), 134, 125 and 104 mV
with buf_4 alone, and 83, 69 and 54 mV with buf_4 and the 7 um cap, whose edge delay (102,
141 and 219 ps) matched the old line. On the phase bench (commit d648ece, schematic,
default tolerance) the duty at the steering gates then read 51.3 to 51.7% at tt, 50.0 to
50.2% at fast and 63.5 to 67.0% at slow, against 49.8 to 51.7% before. The kick pulls the
held select line below VDD on every rising phase edge and slows the NAND's pull-down, and
the 13 um mux pull-ups had been centred at slow with that slowing in place. Working copies
with 10 and 11 um pull-ups lost every pulse at slow. The hold and the buf_4 drivers were
taken out again. The mux needs its duty centred at slow with the select lines held, before
the hold can go in. A start-up run with the hold in (commit d648ece at the default
tolerance, tt and fast) read 1.350 V of gate stress at tt and 1.506 V at fast, where the
worst device was then the gate to drain of the mux's last NAND (``xmor0to7nb1``), so the
hold alone would not meet the row at fast.

Output angle moving with the code
---------------------------------

The function row reads 1.20 LSB at tt and 3.70 LSB at slow, against 1 LSB, and the error
is in the angle of s3a10b9 (3.9 and 12.2 degrees behind the code law). Most of it arises in
the output stage. At s0a31b0 every cell switches at once and the top plate moves with the
drains, while at s3a10b9 each group of cells switches against the top plate held by the
others, and the drains of the switching cells lag their own gate drive by 11 degrees more
at tt and 17 to 25 degrees more at slow. The front end makes up 3 to 4 degrees of it,
because VDDF rises by 3 to 5 mV at the lighter load. No fix has been made. It belongs to
the output stack and its gate drivers (Attempts at missed rows, Whole-circuit function).
Runs on the working copy of commit 3330099, array extracted, the rest schematic.

High side conducting 40% of the period at slow, -40 C
------------------------------------------------------

At slow, -40 C the pa bench read 14.69 dBm and 17.60%, while the array bench read 15.57
dBm and 22.8% on the same circuit. To see why, we cut a copy of the pa deck at 4.2 ns,
just after its power window, and probed cell 1. The copy gives exactly the pa bench's
14.69 dBm and 17.60%. The steering output is high for 50.1% of the period (115 ps rise,
79 ps fall), but OUTH is high for only 42.6% and GP low for 39.9%, while GN is high for
54.7%. The switch node is therefore high for 39.5% of the period, which costs about 0.5 dB
of fundamental against a 50% square wave. The level shifter's buffer is the cause: ``xb``
tops out at 2.05 V, only about 1 V above the source of ``xmno1`` on VDD, so the 4 um NMOS
pulled ``xbb`` down slowly and OUTH rose 285 ps after the input where it fell after 256 ps.
In the array bench, whose steering outputs are 500 ohm pulses, the same cell gives GP low
for 51.4%, so that bench does not show the loss. Symmetric 150 ps input edges did not
change it (15.53 dBm), and what else makes the two benches differ is not traced.

``xmno1`` is now 8 um, twice the PMOS beside it. At slow, -40 C OUTH is then high for
48.6%, GP low for 47.2% and the switch node high for 44.6%, and the cut copy reads 15.25
dBm and 18.92%. The heavier buffer lowers the kicked ``xb`` from 2.05 to 2.01 V, still
well past the buffer's threshold. A 6 um ``xmno1`` gave 15.06 dBm and 18.53%. Swapping
the widths of the first stages to move their thresholds down (1.5 and 3 um in the level
shifter, 1.5 and 2.9 um in the low chain) left ``xb`` stuck above 1.83 V, so OUTH never
fell and the copy read 3.8 dBm. A 12 um ``xmpo2`` beside the 6 um ``xmno1`` stopped the
copy's operating point (timestep too small in the regulator's follower well), and was not
pursued.

Mn1 still turned off about 27 ps after Mp1 turned on, so the switches overlapped for 53
ps a period at slow, -40 C against 32 ps before. On the pa bench at fast the 8 um
``xmno1`` alone raised the drain stress by 21 mV at -40 C and 35 mV at 85 C. We took that
to come from the longer overlap, which was not probed at fast. The low driver's last stage
now has a 24 um NMOS and an 18 um PMOS, so Mn1 turns off earlier and on later. At slow,
-40 C the overlap is then 44 ps, Mn1 conducts for 52% of the period, and the cut copy
reads 15.25 dBm and 19.21%. At fast the drain stress rose by 8 and 6 mV over the circuit
before. All runs are on working copies of commit 3330099 at the default tolerance,
schematic with the array extracted.

Even and odd sectors after the select fix
-----------------------------------------

With the select NMOS moved to the bottom of the gating stacks and the select PMOS cut to
6.5 um (attempt 2 at the start-up gate stress), the phase bench's steps alternated between
about 44 and 46 degrees from sector to sector, and the step error rose from 1.27 to 2.44
degrees at tt (2.08 at slow, 1.99 at fast). In the mux deck a 3 um select PMOS (19 um pull-
ups) gave 50.1% duty in sector 0 and 45.3% in sector 1 at slow. The cause is the deselected
partner in the first OR gate, which then paired neighbouring phases. Its gated node, now
held by a smaller PMOS and with both phase NMOS on top, moves a little on its own phase's
edges, and those came 45 degrees before one path's edges and 45 degrees after the other's.
The fix pairs phases 180 degrees apart (0 with 4, 1 with 5), so that every path sees its
partner alike. Runs: phase bench at slow, tt and fast on commit bae2d5e, schematic, default
tolerance; mux deck at slow on the same circuit with a 3 um select PMOS.

Output NAND's held input over the start-up gate row at fast
-----------------------------------------------------------

With the select lines mended (SELB1 at 1.402 V at fast), the start-up gate stress at fast
reads 1.507 V on ``xmuxb.xmor0to7nb1``, gate to drain, against 1.45 V. Its gate is the held
half of the mux's output NAND, which sits on top of one stack as the select NMOS did, and
VDDF stands at 1.407 V before the phases start. The peak has not been placed in time, and
no fix has been tried. Run: start-up bench at fast, commit 531b3a5, default tolerance,
schematic with the array extracted.

Efficiency read before VDDF had settled
---------------------------------------

The pa bench read 18.54% at slow, 85 C, where an 80 ns settled run of the same circuit gives
16.84% (settled bench at slow, 85 C on commit 79ae92a, schematic with the array extracted).
Two things in the bench hid it. The 2 nF on VDDF inside fe_supply gave up 5.5 mA of the
front end's current in the window, which the follower draws from VDD2 once VDDF has settled
(11.8 mW), and the window started VDDF from a fit made at each corner's own temperature,
21 mV above where it settles at slow, 85 C. The settled bench could not print its settled
figures either, because its .control multiplied by vdd and vdd2, which are parameters and
not vectors there.

The circuit's own fault lay in the regulator. At slow its error amplifier must steer most of
its tail current to the sense side to carry the full load, and the error that takes grows
with the thermal voltage, so VDDF settled at 1.043 V at -40 C and 1.030 V at 85 C. With
VDDF held by an ideal source on a working copy, the front end's duty at slow, 85 C rose from
50.3% at 1.051 V to 55.1% at 1.030 V. Mp1 then conducted for 60% of the period and Mn1 for
48% (gate crossings at mid-swing), so the two overlapped, and the array took 9 mW more. At slow, -40 C the same copy lost the output altogether
at 1.030 V (5.7 dBm), so both slow corners sat within 8 to 13 mV of that edge.

The pa bench now counts the charge that a copy of the 2 nF gives up at VDD2, and it starts
VDDF where the regulator settles at the front end's measured load, so VDDF stays within 2
mV of its settled level in the window at slow (CI run of b39bb78). The settled bench takes the source voltages
through .csparam. In the regulator a quarter of the gate resistor is now silicided poly,
whose resistance rises with temperature, and VDDF settles at 1.049 V at slow, -40 C and
1.046 V at slow, 85 C. Efficiency at slow, 85 C rose from 16.84% to 17.80% (settled) and is
still under the row (Attempts at missed rows, Efficiency at slow, 85 C). Runs: pa and
settled benches on working copies of commit 79ae92a, default tolerance, schematic with the
array extracted.

Start state of the pa bench failing at slow, -40 C
-----------------------------------------------------

The first pre-run took the regulator's settled state from a plain ``op`` of the whole core
with the measured load as a DC current on VDDF. On the circuit of commit 79ae92a at slow,
-40 C it did not converge (gmin and source stepping failed), because ``op`` ignores the .ic
lines that hold VDDF and the level-shifter latches. The second version loaded one regulator
copy beside the core and read it at the initial point of a 2 ps transient, and on the
present circuit at slow, -40 C that transient stopped with "timestep too small" on the
decoupling's probe source. The bench now holds two copies at fixed loads either side of a
fit and reads both at the pre-run's own initial point, which converges wherever the core's
does, and takes the start between them. Runs: the pa deck's first 4.2 ns on working copies,
default tolerance, schematic with the array extracted.

Regulator margin lost with the passives crossed
-----------------------------------------------

The locked corners put wcs resistors with ss transistors and bcs with ff, so no bench had
run the regulator with ff transistors and wcs resistors. Run there once (1.32 V, -40 C), its
full-load loop had 41.0 degrees of margin against a row of 45, although its unity gain was
only 6% above the locked fast corner's. The gate resistor and the amplifier's bias resistor
are both rppd, so the loop's gain stays about the same while the poles above the unity gain
come down. The decap on VDDF went from 2 nF to 2.6 nF, which lowers the unity gain without
moving VDDF (50.1 degrees at the crossing, 57.7 at the locked corners), and the fe bench now
measures every run again with the passives at wcs and at bcs (row fe_passives). Runs: fe
bench on working copies of commit 4b6dea0, schematic (Benches and CPU time, Crossed
corners). The decap is now 2.3 nF (next entry).

Regulator decap that worsened the whole-circuit function
--------------------------------------------------------

The 2.6 nF on VDDF took the function bench's error from 1.24, 3.17 and 0.81 LSB to 1.45,
3.61 and 0.89 LSB at tt, slow and fast, over a tenth worse on a row that was already
missed. CI passed, because a listed miss that grows fails nothing, and the change had been
judged only on the rows it aimed at. The function error grows about linearly with the
decap while VDDF's averages in the reading windows move by under half a millivolt; what
moves the angle was not traced. The decap is now 2.3 nF, which of the values tried (2.2, 2.3,
2.4 nF) is the only one that keeps the crossing at 45 degrees (45.96) and the function row
within a tenth, and the function error reads 1.344, 3.415 and 0.844 LSB, within a
tenth of the 2 nF figures (1.243, 3.170, 0.807). Runs: function deck and fe bench on
working copies of commit e5c99ea, schematic with the array extracted (Attempts at missed
rows, Whole-circuit function and Regulator margin with the passives crossed).

Output array's NMOS too far from a substrate tie
------------------------------------------------

The array's only substrate tie ran under the VSS rail, 21.6 um above the lower end of each
slice's decap and 23 um below the upper end of each Mn2, over the 20 um of latch-up rule
LU.b. The kit's deck missed it because it passes a whole diffusion shape once any of it
lies within 20 um of a tie, and it counts the keepers' isolated p-well taps, which do not
tie the substrate. Tie columns now run off that tie between the slots below the rail and
beside each Mn stack above it, and every part of the NMOS diffusion lies within 6.55 um of
a substrate tie. scripts/latchup.py judges each part of the diffusion against the ties of
its own well; `make drc` runs it, and tests/latchup.test runs it on the array and on a copy
with the columns beside the Mn stacks left out. Runs: scripts/latchup.py on the GDS of
`make layout`.
