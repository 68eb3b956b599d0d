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

The 8:1 muxes, the two phase drivers and the 31 steering gates run on VDDF, which the
front-end regulator (fe_supply) holds near VDD2/2: an NMOS follower from VDD2 carries the
load, an error amplifier compares VDDF with a VDD2/2 divider and sets the follower's gate,
and a sink path catches VDDF when the phases stop. The follower's isolated p-well sits on
VDD, and the amplifier's cascode gates on their own VDD2/2 divider. Each steering gate's
idle flag runs on VDD, so that it is high from the start of the supply ramp.

Each cell's level shifter and high gate driver run from VDD to VDD2, and its low gate
driver from VSS to VDD. The level shifter is non-inverting: a small input stage on the
steering output drives two wide stages that kick the high-domain latch through 84 and 30 fF.
While the cell is idle, a small latch on VDD..VDD2, set by coupling caps on each IDLE edge,
holds the main latch in the state that keeps Mp1 off. The high driver is one inverter, the
low driver seven short-channel stages. In each slice of the output array two keepers hold
the mid-nodes of the off side at VDD, and 1 pF of MOS decoupling holds the cascode gates at
VDD. The decoupling block stacks 5.2 nF from VDD2 to VDD and 5.2 nF from VDD to VSS, most
of it damped by 0.15 ohm.

The output array is drawn in Magic from the kit's generators (layout/pa_array.tcl): 31
slices and a dummy slot at a 14 um pitch, with dummy capacitor units at both ends and the
top plate on TopMetal1, 476 by 91 um (43,340 um^2). It is DRC clean and matches its
schematic in LVS. Every bench simulates its capacitance extraction, with each device's
parallel fingers merged into one instance (scripts/mergefingers.tcl). The muxes, drivers
and cells stay schematic, with estimated wire loads.

![Output array](doc/pa_array.png)

## Results

Every figure below comes from the clean-clone CI run of commit 4ccf8d7 on 8 cores (gear at
ngspice's default tolerance with KLU). Rows on the pa bench name their temperatures. The
output array is simulated from its extraction (capacitance only, fingers merged); every
other block is schematic with estimated wire loads. That run ended SIGNOFF FAIL, because
its pending list missed rows that it found open; the list now holds every row that the run
found open, with its reason. Neither verdict is a sign-off.

| Row | Limit | tt | fast | slow | Status |
|---|---|---|---|---|---|
| peak power (pa.pout_dbm), -40 / 27 / 85 C | at least 15 dBm | 16.7 / 16.5 / 16.3 | 18.2 / - / 17.9 | 3.1 / - / 3.0 | open (slow) |
| efficiency (pa.efficiency_pct), -40 / 27 / 85 C | at least 18% | 20.7 / 19.9 / 18.8 | 21.1 / - / 18.8 | 2.5 / - / 2.6 | open (slow) |
| supply power (pa.ptotal_mw), 27 C | at most 400 mW | 225 | | | met |
| gate stress (pa.vgate_max_v), -40 / 27 / 85 C | at most 1.45 V | 1.447 / 1.449 / 1.468 | 1.615 / - / 1.639 | 1.334 / - / 1.273 | open |
| drain stress (pa.vds_max_v), -40 / 27 / 85 C | at most 1.9 V | 1.99 / 1.95 / 1.92 | 2.09 / - / 2.04 | 1.88 / - / 1.82 | open |
| gate stress at power-up (startup.vgate_max_v) | at most 1.45 V | 1.459 | 1.619 | 2.219 | open |
| drain stress at power-up (startup.vds_max_v) | at most 1.9 V | 1.918 | 1.954 | 2.080 | open |
| static current after power-up (startup.static_ma) | at most 1 mA | 0.46 | 0.82 | 0.95 | met |
| p-well forward bias at power-up (startup.well_forward_v, own row) | at most 0.3 V | below 0 | below 0 | below 0 | met |
| phase steps (phase.step_error_deg) | at most 4 deg | 0.88 | 1.12 | 53.6 | open (slow) |
| phase steps, 8 mismatch samples at tt | at most 4 deg | 1.98 to 4.69 in 5 samples, 3 stop at the operating point | | | open |
| steering-gate duty (phase.duty_min_pct / duty_max_pct, own rows) | 45 to 55% | 49.1 / 51.7 | 49.2 / 50.0 | 18.9 / 45.2 | open (slow) |
| ripple sidebands (ripple.sideband_dbc) | at most -30 dBc | -27.8 | -37.3 | -4.9 | open |
| count tracking (count.inl_lsb) | at most 0.5 LSB | 0.17 | | | met |
| whole-circuit function (function.code_error_lsb) | at most 1 LSB | 0.43 | 0.52 | 20.6 | open (slow) |
| front-end supply stability (fe.phase_margin_deg), worse of -40 / 85 C | at least 45 deg | 64.2 | 52.2 | 80.8 | met |
| VDD2 ring for alternating codes (supply.ring_vdd2_mv, own row) | at most 50 mV | 43.1 | 46.0 | 39.9 | met |
| array alone (array.pout_dbm, pa_array configuration, extracted) | at least 15 dBm | 16.7 | 18.0 | 13.0 | open (slow) |
| model agreement, decoder bench and reset, flow | | not built | | | open |

The open rows come from a few causes. At slow the high gate driver leaves Mp1's gate low
for only 115 ps and only down to 1.47 V, so the output stage barely pulls up (peak power,
efficiency, ripple, function and the array row at slow). The phase bench at slow reads a
steering duty between 19 and 45% over the eight sectors and loses its pulses, where the
frontend bench (sector 0 held for 3 ns) reads 50.6%. Starting the follower gate loaded
did not change that in a single run, so the cause is still open. The stress rows
are not met after three recorded attempts (doc/stress.rst), and a review of this round
shows they are not yet out of reach. The ripple at tt got worse with the regulator; its
follower well and amplifier bias on VDD are the likely path, which has not been checked
yet. The design failures (doc/failures.rst) give each cause that was found.

Efficiency and supply power are read at the decoupling's own terminals, so that the package
ring in the window does not count. An 80 ns settled run agrees with that reading within
0.5% at tt and 1.1% at fast (Benches and CPU time, Efficiency reading). The VDD pin returns
power at peak code, and a pin that returns power counts as zero.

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
`settled` (80 ns of s0a31b0, the reference for the efficiency reading, about 90 CPU
minutes), `sweep-phase` (phase bench at the three corners), `mc SEED=7` (phase bench over
eight mismatch samples) and `ripple`. A malformed code, a sector above 7 or a + b above 31
stops `make sim` with an error before anything runs.

The project needs these tools on the PATH: `signoff` (the sign-off command of this
machine, which runs the benches and judges every row), ngspice 45 with the OSDI models of
IHP SG13G2 under $PDK_ROOT, Icarus Verilog 13 (ngspice's d_cosim loads its ivlng
library), Magic 8.3 with the kit's setup, tclsh 8.6 and GNU make. The PNG of the layout
needs KLayout's Python module ($PYTHON_EXE). Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its
reason.

## Supplies

| pin | range | note |
|---|---|---|
| VDD | 1.08 to 1.32 V | cascode gates, low gate drivers, level-shifter inputs |
| VDD2 | 2 VDD | output stack, high gate drivers, front-end supply |
| VSS | 0 V | |

VDD2 must track twice VDD while the supplies ramp, so that VDD <= VDD2 <= VDD + 1.45 V at
every instant, with ramps of 1 us or longer. Powering VDD first with VDD2 at 0 V would
forward bias the high-domain p-wells (tied to VDD) into their n-wells on VDD2. The gate
charge of the high-side drivers returns current into VDD, and at peak code the VDD pin
returns more than the VDD-fed blocks draw: 14.8 mA at tt and 18.4 mA at fast in the
settled runs (schematic, commit 8108efb). The VDD supply must therefore sink at least
20 mA. The efficiency row counts that returned power as zero.

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and spice/bench/ with the match, package, phase sources, control buffers, the regulator's loaded state and the shared front end of the phase benches |
| layout/ | the Magic script that draws the output array |
| benches/ | ngspice decks, one a bench; benches/gen/ holds files written by scripts/controls.tcl and scripts/stress.tcl |
| scripts/ | measurement (measure.tcl, post.tcl), control-line and stress-probe generators, opencore.tcl, which opens the core for `make power` and the pa bench, and mergefingers.tcl, which merges the extracted array's fingers |
| rtl/ | the decoder |
| signoff/ | the configurations (pawcap.toml for the core, pa_array.toml for the drawn array), the locked limits and the pending list |
| doc/ | design review, design failures, bench CPU times and simulator options, the stress attempts, the layout picture and its generator |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
