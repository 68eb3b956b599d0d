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

## Results

RESULTS_TABLE

## Using it

Two commands set up a fresh machine and run everything:

| command | what it does |
|---|---|
| `make sim` | builds the decoder and the generated bench files, then simulates one code on the whole core (CORNER, VDD, VDD2, T, CODE; defaults tt and s0a31b0) |
| `make test` | builds everything, checks the generated files, runs the Tcl test suite, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

Other targets are `sweep-phase` (phase bench at the three corners), `mc SEED=7` (phase
bench over eight mismatch samples) and `ripple`. A malformed code, a sector above 7 or
a + b above 31 stops `make sim` with an error before anything runs.

The project needs these tools on the PATH: `signoff` (the sign-off command of this
machine, which runs the benches and judges every row), ngspice 45 with the OSDI models of
IHP SG13G2 under $PDK_ROOT, Icarus Verilog 13 (ngspice's d_cosim loads its ivlng
library), tclsh 8.6 and GNU make. Only a last line of SIGNOFF PASS from `signoff run` is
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
forward bias the high-domain p-wells (tied to VDD) into their n-wells on VDD2. At peak code
the VDD pin sinks current (see the results), and the VDD supply must be able to absorb it.

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and spice/bench/ with the match, package, phase sources and control buffers |
| benches/ | ngspice decks, one a bench; benches/gen/ holds files written by scripts/controls.tcl and scripts/stress.tcl |
| scripts/ | measurement (measure.tcl, post.tcl), control-line and stress-probe generators |
| rtl/ | the decoder |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, failures, bench CPU times |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
