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

This is a first cut at transistor level. Every figure below is from the schematic (no
layout is drawn yet) with estimated wire loads, in the clean-clone CI run of commit
19f0312 on 8 cores, where `make test` took 71 minutes. That run uses gear integration at
ngspice's default tolerance with the KLU solver, which reads some stress peaks and phase
errors lower than reltol=1e-4 does (Benches and CPU time, Simulator options). The pending
list (signoff/pending) holds every row that is not met and every part that is not built.
The verdict of that run was SIGNOFF OPEN, not a sign-off.

| Row | Limit | tt | fast | slow | Status |
|---|---|---|---|---|---|
| peak power (pa.pout_dbm), -40 / 27 / 85 C | at least 15 dBm | 16.8 / 16.9 / 16.9 | 18.2 / - / 18.2 | 7.5 / - / 7.4 | open |
| efficiency (pa.efficiency_pct), -40 / 27 / 85 C | at least 18% | 18.6 / 20.4 / 20.2 | 18.9 / - / 18.8 | 2.8 / - / 2.7 | open |
| supply power (pa.ptotal_mw), 27 C | at most 400 mW | 239 | | | met |
| gate stress (pa.vgate_max_v), worst of -40 / 85 C | at most 1.45 V | 1.52 | 1.79 | 1.28 | open |
| drain stress (pa.vds_max_v), worst of -40 / 85 C | at most 1.9 V | 1.99 | 2.43 | 1.89 | open |
| gate stress at power-up (startup.vgate_max_v) | at most 1.45 V | 1.445 | 1.63 | no value | open |
| drain stress at power-up (startup.vds_max_v) | at most 1.9 V | 1.90 | 1.97 | no value | open |
| phase steps (phase.step_error_deg) | at most 4 deg | 1.01 | 1.14 | 34.8 | open |
| phase steps, 8 mismatch samples at tt | at most 4 deg | 1.64 and 3.07 in the 2 samples that ran | | | open |
| ripple sidebands (ripple.sideband_dbc) | at most -30 dBc | -38.7 | -31.9 | -2.7 | open |
| count tracking (count.inl_lsb) | at most 0.5 LSB | 0.17 | | | met |
| whole-circuit function (function.code_error_lsb) | at most 1 LSB | 0.69 | 0.37 | 8.5 | open |
| static current after power-up (startup.static_ma) | at most 1 mA | 1.26 | 2.58 | no value | open |
| p-well forward bias at power-up (startup.well_forward_v, own row) | at most 0.3 V | below 0 | below 0 | no value | open |
| VDD2 ring for alternating codes (supply.ring_vdd2_mv, own row) | at most 50 mV | 62 | 67 | 57 | open |
| front-end supply stability (fe.phase_margin_deg) | at least 45 deg | not built | | | open |
| model agreement, decoder bench and reset, flow | | not built | | | open |

At slow the pa, phase, ripple and function runs now pass their operating point, and they
show the slow front end losing pulses (7.4 dBm, 34.8 degrees, -2.7 dBc, 8.5 LSB). The
start-up run at slow and six of the eight mismatch samples still stop at the operating
point on the isolbox diodes of the front-end supply's replica ("no value"). The function
bench was mended in this round (see the failure notes). With reltol=1e-4, single-bench
runs of it read 0.66 LSB at tt and 0.38 LSB at fast. The efficiency figure counts a pin
that returns power as zero and removes the energy that the decoupling gains or loses in
the measurement window (77 mW at tt). A review of that correction finds it off by up to
12%, so efficiency is not yet a trustworthy margin.

Power at s0a31b0, tt, 27 C (same run): 16.9 dBm (49 mW) out, 122.5 mA from VDD2 and
16.3 mA into the VDD pin, 20 mW lost in the match inductor.

`make power` splits the supply power of one code block by block, with ngspice's `.probe`
on each block of the opened core. At s0a31b0, tt, 27 C (schematic, read over 2.5 to
4.17 ns like `make sim`, in a run of commit b1df475 with reltol=1e-4) it gives:

| part | plan, tt | measured |
|---|---|---|
| output into 50 ohm | 60 mW | 49.5 mW |
| match inductor | 22 mW | 20.2 mW |
| array (on-resistance, switch nodes, stack mid-nodes, shoot-through) | 116 mW | 76.4 mW |
| 31 cells (steering gates, level shifters, gate drivers) | 65 mW without the steering gates | 61.1 mW |
| front end (fe_supply 22.1, muxes 2.8, phase drivers 15.1) | 37 mW with the steering gates | 40.0 mW |
| decoupling | | 60.2 mW |
| total at the pins | 300 mW | 307.7 mW |

The plan column splits the plan's 95 mW series path by its resistances (1.5 ohm of array,
2.9 ohm of inductor, 8 ohm of load) and adds the switch nodes (60 mW), mid-nodes (35 mW)
and shoot-through (10 mW) to the array. The blocks add up to 307.5 mW. The decoupling
takes 60 mW in this window because the supply still rings and charges after the start
(finding K4), so the window is not yet a settled efficiency figure.

Switch-node excursion past a rail at the four stress codes (finding R1 of the design
review), largest of cells 1 and 31, from the pa bench in the clean-clone CI run of
commit 8087907 (schematic, same circuits as 68b6611):

| code | tt, -40 / 27 / 85 C | fast, -40 / 85 C |
|---|---|---|
| s0a30b0 | 0.29 / 0.31 / 0.32 V | 0.34 / 0.36 V |
| s0a16b0 | 0.28 / 0.30 / 0.32 V | 0.34 / 0.35 V |
| s0a16b15 | 0.11 / 0.12 / 0.12 V | 0.48 / 0.38 V |
| s0a1b30 | 0.29 / 0.30 / 0.29 V | 0.33 / 0.33 V |

With the cascode gates at VDD, a cascode keeps 1.45 V gate to drain only while the
excursion stays below 1.45 V - VDD, which is 0.25 V at tt and 0.13 V at fast. The margin
is therefore -0.07 V at tt and -0.35 V at fast (s0a16b15, -40 C), as the review
predicted. None of the levers (Cu, a static hold stack, the edge rate, the load angle)
has been tried yet.

## Using it

Two commands set up a fresh machine and run everything. Each builds what it needs (the
decoder for the co-simulation and the generated bench files) before it simulates. On a
machine without make, tclsh, Icarus or ngspice, `bash .ci/run` installs them from Debian
first and then runs the tests.

| command | what it does |
|---|---|
| `make sim` | builds the decoder and the generated bench files, then simulates one code on the whole core (CORNER, VDD, VDD2, T, CODE; defaults tt and s0a31b0) |
| `make power` | the same conditions as `make sim`, with the supply power split block by block |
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
forward bias the high-domain p-wells (tied to VDD) into their n-wells on VDD2. The gate
charge of the high-side drivers returns current into VDD. In the pa bench the VDD pin
still draws 16 to 18 mA on average at peak code, but a VDD supply that can also sink
current is advised until a settled long run confirms the sign.

## Repository

| folder | contents |
|---|---|
| spice/ | one block a file, and spice/bench/ with the match, package, phase sources and control buffers |
| benches/ | ngspice decks, one a bench; benches/gen/ holds files written by scripts/controls.tcl and scripts/stress.tcl |
| scripts/ | measurement (measure.tcl, post.tcl), control-line and stress-probe generators, and opencore.tcl, which opens the core for `make power` |
| rtl/ | the decoder |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, failures, bench CPU times |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
