# Pawcap

Pawcap is a single-ended multiphase switched-capacitor power amplifier, delivered as hard IP
for a 2.4 GHz low-power radio SoC on IHP SG13G2. Eight phases of the carrier, 45 degrees
apart, enter two 8:1 muxes that pick an adjacent pair (phiA, phiB). Each of 31 unary cells
switches its 200 fF capacitor on phiA, on phiB, or holds it at ground, so the shared top
plate carries a phasor of (2/pi) VDD2 |a + b e^-j45| / 31 at the sector's angle. A
series-resonant match takes it to 50 ohm. The output stage is a cascoded inverter of 1.2 V
devices on VDD2 = 2 VDD, with its cascode gates at VDD.

```
PH0..7 ─┬─ mux A ─ drv A ─ phiA ─┐                      VDD2
        └─ mux B ─ drv B ─ phiB ─┤                       │
                                 ▼              ┌──── Mp1 (high chain)
 sector,a,b ─ decoder ─ SEL/EN ─ steer ─┬─ LS ─ high chain    Mp2 (gate VDD)
   (80 MHz)                             │                     ├── out_i ── Cu ── TOP ── L (Q 10) ─┬─ 50 ohm
                                        └─ low chain ──────── Mn2 (gate VDD)                      C
 VDD2 ─ fe_supply ─ VDDF (muxes, drivers, steering)           Mn1 (low chain)                     │
                                                              VSS                                VSS
```

A code is written s3a31b0: sector 3, 31 cells on phiA and none on phiB. Cells 1 to a are
on A, the next b on B, and the rest are idle.

## Design

Each 8:1 mux gates every phase with its select line in a NAND whose select NMOS sits at the
bottom of both stacks, so the phase edges do not kick the held select line above VDD, and
its first OR level pairs phases 180 degrees apart, so every path sees its deselected
partner's edges alike. The muxes, the two phase drivers and the 31 steering gates run on VDDF, which the
front-end regulator (fe_supply) holds near VDD2/2: an NMOS follower from VDD2 carries the
load, an error amplifier compares VDDF with a VDD2/2 divider and sets the follower's gate,
and a sink path catches VDDF when the phases stop. The follower's isolated p-well sits on
VDD, and the amplifier's cascode gates on their own VDD2/2 divider. 2.3 nF of PMOS decap on
VDDF sets the loop's dominant pole. The loop's margin is least with ff transistors and wcs
resistors, a crossing that no locked corner holds, so the fe bench reads the loop with each
run's passives and again at wcs and at bcs (row fe_passives). 2.3 nF is the least decap
that meets that row, and more would raise the whole-circuit function error (below). At slow the amplifier
leaves VDDF about 30 mV under VDD2/2 at full load, and that error grows with the thermal
voltage, so a quarter of the follower's gate resistor is silicided poly, whose resistance
rises with temperature. VDDF then settles at 1.049 and 1.046 V at slow, -40 and 85 C
(settled bench, single runs, schematic with the array extracted). There the slow front end's
duty moves by 2 to 3% for every 10 mV, and the output stage overlaps its switches below about
1.040 V (working copies of the core with VDDF held by an ideal source, schematic with the
array extracted). Each steering gate's idle flag runs on VDD, so that it is
high from the start of the supply ramp.

Each cell's level shifter and high gate driver run from VDD to VDD2, and its low gate
driver from VSS to VDD. The level shifter is non-inverting: a small input stage on the
steering output drives two wide stages that kick the high-domain latch through 84 and 30 fF.
While the cell is idle, a small latch on VDD..VDD2, set by coupling caps on each IDLE edge,
holds the main latch in the state that keeps Mp1 off. The high driver is one inverter, the
low driver seven short-channel stages, whose last stage (24 um NMOS, 18 um PMOS) turns Mn1
off early enough at slow, -40 C that the switches overlap for 44 ps a period. In each slice of the output array two keepers hold
the mid-nodes of the off side at VDD, and 1 pF of MOS decoupling holds the cascode gates at
VDD. The decoupling block stacks 5.2 nF from VDD2 to VDD and 5.2 nF from VDD to VSS, most
of it damped by 0.15 ohm.

The output array is drawn in Magic from the kit's generators (layout/pa_array.tcl): 31
slices and a dummy slot at a 14 um pitch, with dummy capacitor units at both ends and the
top plate on TopMetal1, 476 by 91 um (43,340 um^2). It is clean in the kit's DRC deck
and matches its schematic in LVS. Tie columns off the substrate tie under the VSS rail keep
every part of its NMOS diffusion within 6.55 um of a substrate tie, where latch-up rule LU.b
asks for 20 um; scripts/latchup.py reads this from the GDS of `make layout`, and `make drc`
and the tests run it. That script judges each part of the diffusion, where the kit's deck
passes a whole shape once any of it comes within 20 um of a tie, and it counts a tie only
for its own p-well. Every bench simulates its capacitance extraction, with each device's
parallel fingers merged into one instance (scripts/mergefingers.tcl). The muxes, drivers
and cells stay schematic, with estimated wire loads.

![Output array](doc/pa_array.png)

## Results

Every figure below comes from the clean-clone CI run of commit 57fb2d5 on an 8-core 2.0 GHz
Xeon (gear with KLU at ngspice's default tolerance), unless a row names another run. Rows on the pa
bench name their temperatures. The output array is simulated from its extraction
(capacitance only, fingers merged); every other block is schematic with estimated wire
loads. The run passed (.ci/run exited 0 after 84 minutes, `make test` 4,847 s): pawcap ended
SIGNOFF OPEN, with every failing item on the pending list, and pa_array SIGNOFF PASS. SIGNOFF
OPEN is not a sign-off.

| Row | Limit | tt | fast | slow | Status |
|---|---|---|---|---|---|
| peak power (pa.pout_dbm), -40 / 85 C | at least 15 dBm | 17.35 / 17.21 | 18.46 / 18.34 | 15.33 / 15.09 | met |
| efficiency (pa.efficiency_pct), -40 / 85 C | at least 18% | 19.04 / 18.52 | 18.65 / 18.01 | 18.08 / 17.34 (settled bench 18.43 / 17.80 with 2 nF on VDDF, single runs) | fails at slow, 85 C |
| supply power (pa.ptotal_mw), 27 C | at most 400 mW | 285.0 | | | met |
| gate stress (pa.vgate_max_v), -40 / 85 C | at most 1.45 V | 1.530 / 1.558 | 1.682 / 1.706 | 1.338 / 1.363 | open |
| drain stress (pa.vds_max_v), -40 / 85 C | at most 1.9 V | 1.930 / 1.905 | 2.104 / 2.012 | 1.694 / 1.658 | open |
| gate stress at power-up and power-down (startup.vgate_max_v) | at most 1.45 V | 1.359 | 1.510 | 1.233 | open (fast) |
| drain stress at power-up and power-down (startup.vds_max_v) | at most 1.9 V | 1.486 | 1.601 | 1.344 | met |
| static current before and after the phases run (startup.static_ma) | at most 1 mA | 0.47 | 0.86 | 0.34 | met |
| p-well forward bias (startup.well_forward_v, own row) | at most 0.3 V | under 1 mV | under 1 mV | under 1 mV | met |
| phase steps, summed A and B outputs (phase.step_error_deg) | at most 4 deg | 1.29 | 1.59 | 0.86 | met |
| phase steps, 8 mismatch samples at tt | at most 4 deg | 2.10 to 4.33, sample 8 above 4 | | | open |
| steering-gate duty, all 31 gates (phase.duty_min_pct / duty_max_pct, own rows) | 45 to 55% | 49.2 / 49.5 | 48.2 / 48.3 | 47.7 / 48.4 | met |
| ripple sidebands, sign-reversed pair (ripple.sideband_dbc) | at most -30 dBc | -26.5 | -33.5 | -20.0 | open (tt, slow) |
| count tracking (count.inl_lsb) | at most 0.5 LSB | 0.09 | | | met |
| whole-circuit function, s0a31b0 then s3a10b9 (function.code_error_lsb) | at most 1 LSB | 1.35 | 0.84 | 3.42 | open (tt, slow) |
| front-end supply stability (fe.phase_margin_deg), worse of -40 / 85 C | at least 45 deg | 65.0 | 54.0 | 80.4 | met |
| the same with the passives of each run, at wcs and at bcs (fe.phase_margin_passives_deg, own row) | at least 45 deg | 61.6 | 46.0 | 80.4 | met |
| VDD2 ring for alternating codes (supply.ring_vdd2_mv, own row) | at most 50 mV | 43.1 | 46.0 | 39.9 | met |
| array alone (array.pout_dbm, pa_array configuration) | at least 15 dBm | 17.33 | 18.38 | 15.48 | met |
| model agreement, decoder bench and reset, flow | | not built | | | open |

The benches read what their rows say. The phase bench reads phiA and phiB from the mean
of the A and of the B steering outputs, as the output sums them, and loads each steering
gate with its next stages. The ripple bench runs a second time with the ripple reversed,
so that the package's settling cancels (no-ripple floor -50 to -61 dBc). The function
bench's second code leaves 12 cells idle, and the pa bench ends with a sector change from 3
to 4 that reaches the array more than 3 ns before the run ends. The start-up bench keeps
every cell idle, runs the phases for 13 ns, holds the supplies for 222 ns after they stop
and then ramps both down at 2:1. Each stress and phase bench was compared with a
reltol=1e-4 run at every corner (Benches and CPU time), and no verdict hangs on the
difference, so every bench runs at the default tolerance.

The open rows and the attempts at each are counted in doc/attempts.rst. Efficiency fails at
slow, 85 C, by 0.66 points on the pa bench (CI run above) and 0.2 points on the settled
bench (single run with 2 nF on VDDF), after three recorded attempts. There the front end costs 34 mW through
the follower (power bench on a working copy of commit 79ae92a, run without KLU), the VDD
pin draws only 3.2 mW (settled bench), so savings in VDD-fed blocks count only up to that,
and the optimum VDDF there lies about 5 mV above the level where the switches start to
overlap (working copies with VDDF held by an ideal source). All of these are schematic with
the array extracted. Both stress rows have three
recorded attempts, and the drive that meets peak power at slow raised the drain stress at
tt and fast by 6 to 30 mV. The mux now keeps its select lines within 80 mV of VDD, and the
start-up gate stress at fast sits on the mux's output NAND (1.510 V). Phase steps in mismatch
miss in one sample of eight (sample 8 in this run, 4.33 degrees), where earlier runs placed
a constant A-B offset in the phase drivers. The ripple moves the output
phase by 4.4 ps at tt and 7.8 ps at slow against a 4.2 ps budget. The function bench's
second code is settled, and its angle is 4.3 degrees (tt) and 11.2 degrees (slow) behind
the code law in the CI run of commit a15a3c8 (read from the bench's waveforms), lost in the output stage at
the mixed code. The decap on VDDF moves it as well: the function deck reads 1.243, 3.170
and 0.807 LSB at tt, slow and fast with 2 nF and 1.344, 3.415 and 0.844 LSB with 2.3 nF
(single runs on working copies of commit e5c99ea, schematic with the array extracted),
although VDDF's averages in the reading windows moved by at most 0.4 mV between 2 and 2.6
nF at slow (single runs of the function deck of the CI run of commit f3d33ff). The design failures
(doc/failures.rst) give each cause that was found.

Efficiency and supply power are read at the decoupling's own terminals, so that the package
ring in the window does not count, and the charge that the 2.3 nF inside fe_supply gives up in
the window is counted at VDD2, where the follower draws it once VDDF has settled. The pa
bench starts the regulator where it settles at the front end's measured load. The
80 ns settled bench reads 0.4 to 2.5% more than the pa bench at every corner and
temperature, so the row is judged on the low side. Settled, the VDD pin draws 3.2 to 4.5 mW
at peak code. These are single runs of both benches on working copies of the present
circuit, schematic with the array extracted (Benches and CPU time, Efficiency reading).

## Using it

Two commands set up a fresh machine and run everything. Each builds what it needs (the
decoder for the co-simulation and the generated bench files) before it simulates. On a
machine without make, tclsh, Icarus or ngspice, `bash .ci/run` installs them from Debian
first and then runs the tests.

| command | what it does |
|---|---|
| `make sim` | builds the decoder and the generated bench files, then simulates one code on the whole core (CORNER, VDD, VDD2, T, CODE; defaults tt and s0a31b0) |
| `make power` | the same conditions as `make sim`, with the supply power split block by block |
| `make test` | builds everything (the decoder, the generated bench files, the array's GDS and its extraction), checks the generated files, runs the Tcl test suite, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

Other targets are `layout` (the array's GDS under build/layout/), `drc`, `lvs`, `pex` (the
extraction that the benches simulate, under build/extracted/), `doc/pa_array.png`,
`settled` (80 ns of s0a31b0 at CORNER and T, the reference for the efficiency reading, 35
to 40 CPU minutes), `sweep-phase` (phase bench at the three corners), `mc SEED=7` (phase bench over
eight mismatch samples) and `ripple` (`NULL=1` runs the no-ripple pair). A malformed code, a sector above 7 or a + b above 31
stops `make sim` with an error before anything runs.

The project needs these tools on the PATH: `signoff` (the sign-off command of this
machine, which runs the benches and judges every row), ngspice 45 with the OSDI models of
IHP SG13G2 under $PDK_ROOT, Icarus Verilog 13 (ngspice's d_cosim loads its ivlng
library), Magic 8.3 with the kit's setup, KLayout 0.30 with its Python module (the latch-up
check; .ci/run installs the module from PyPI where python3 lacks it), tclsh 8.6 and GNU
make. The PNG of the layout needs KLayout's Python module ($PYTHON_EXE). Only a last line
of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending with its reason.

## Supplies

| pin | range | note |
|---|---|---|
| VDD | 1.08 to 1.32 V | cascode gates, low gate drivers, level-shifter inputs, idle flags of the steering gates |
| VDD2 | 2 VDD | output stack, high gate drivers, front-end supply |
| VSS | 0 V | |

VDD2 must track twice VDD while the supplies ramp, so that VDD <= VDD2 <= VDD + 1.45 V at
every instant, with ramps of 1 us or longer. Powering VDD first with VDD2 at 0 V would
forward bias the high-domain p-wells (tied to VDD) into their n-wells on VDD2. The gate
charge of the high-side drivers returns current into VDD. With the first-cut drive the VDD
pin returned 14.8 mA at tt and 18.4 mA at fast at peak code (settled runs, schematic,
commit 8108efb); with the present drive it draws 3.2 to 4.5 mW at peak code once settled
(settled bench at every corner and temperature, single runs, schematic with the array
extracted). Codes in between
have not been checked, so the VDD supply should still be able to sink 20 mA. The efficiency
row counts returned power as zero.

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and spice/bench/ with the match, package, phase sources, control buffers, the regulator's loaded state, the regulator copies for the pa bench's start and the copy of its decoupling for the efficiency reading, the level-shifter latches' start state and the shared front end of the phase benches |
| layout/ | the Magic script that draws the output array |
| benches/ | ngspice decks, one a bench, and the .control parts that the pa and settled benches share (loaded_start.ctl, peak_window.ctl); benches/gen/ holds files written by scripts/controls.tcl and scripts/stress.tcl |
| scripts/ | measurement (measure.tcl, post.tcl), control-line and stress-probe generators, opencore.tcl, which opens the core for `make power` and the pa bench, mergefingers.tcl, which merges the extracted array's fingers, and latchup.py, which judges latch-up rule LU.b on the array's GDS |
| rtl/ | the decoder |
| signoff/ | the configurations (pawcap.toml for the core, pa_array.toml for the drawn array), the locked limits and the pending list |
| doc/ | design review, design failures, bench CPU times and simulator options, the stress attempts, the attempts at every open row, the layout picture and its generator |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
