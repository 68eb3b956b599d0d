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
front-end regulator (fe_supply) holds near VDD2/2 from VDD2 alone: an NMOS follower
carries the load, an error amplifier in the VDD to VDD2 domain sets its gate, and a sink
path catches VDDF when the phases stop. Each cell's level shifter and high gate driver
run from VDD to VDD2, and its low gate driver from VSS to VDD. In each slice of the output
array two keepers hold the mid-nodes of the off side at VDD, and 1 pF of MOS decoupling
holds the cascode gates at VDD. The decoupling block stacks 5.2 nF from VDD2 to VDD and
5.2 nF from VDD to VSS, most of it damped by 0.15 ohm.

The output array is drawn in Magic from the kit's generators (layout/pa_array.tcl): 31
slices and a dummy slot at a 14 um pitch, with dummy capacitor units at both ends and the
top plate on TopMetal1, 476 by 91 um (43,340 um^2). It is DRC clean and matches its
schematic in LVS. Every bench simulates its capacitance extraction, with each device's
parallel fingers merged into one instance (scripts/mergefingers.tcl). The muxes, drivers
and cells stay schematic, with estimated wire loads.

![Output array](doc/pa_array.png)

## Results

RESULTS_TABLE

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
