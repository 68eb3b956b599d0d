Device stress: three recorded attempts
======================================

Every lv device must stay within 1.45 V from gate to any terminal and 1.9 V from drain to
source. With the cascode gates at VDD, a switch node (out_i) may move at most 0.13 V
beyond its rail at fast (VDD 1.32 V) and 0.25 V at tt. A cell held at a rail while the
others switch is pushed past that rail through its own Cu, by about its hold resistance
times Cu times the top-plate slope. In the first cut at fast, -40 C the switch nodes moved
in 28 to 36 ps, the top plate slewed at up to 116 mV/ps, and the idle cell at s0a30b0 went
0.35 V below VSS.

The attempts below were judged on the array bench (``benches/array.sp``: the array with
31 level shifters and gate-driver pairs, fed from pulse sources at the steering outputs,
with the match and load) and on the whole-core pa bench. The excursions are listed for
the four stress codes s0a30b0, s0a16b0, s0a16b15 and s0a1b30. Every figure is from the
schematic array with estimated wire loads and the first-cut level shifter, in single runs
on working copies of commit 8108efb carrying each attempt's changes (``signoff sim`` and
direct ngspice runs with the kit's corner libraries); only the third attempt was kept. The array-bench runs in this table used a
stand-in for the level shifter (its measured delay) instead of the shifter itself, which
the bench now contains.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Excursion at fast, -40 C, array bench (V)
     - Top-plate slope, array bench (mV/ps)
     - Gate / drain stress, pa bench at fast, -40 C (V)
     - Power and efficiency
   * - First cut
     - 0.35 (s0a30b0)
     - 109
     - 1.79 / 2.43
     - pa, tt: 16.9 dBm, 20.4% (old correction)
   * - 1: Miller slew control on both sides (25 fF out to GN, 35 fF out to GP; weak
       drive, then a late strong stack)
     - 0.16 / 0.09 / 0.05 / 0.18
     - 61 / 32 / 45 / 59
     - 1.60 / 2.21
     - pa, tt: 9.3 dBm, 3.7%; pa, fast -40 C: 17.8 dBm, 15.5%; array, slow: no output
   * - 2: Miller on the low side only
     - 0.15 / 0.07 / 0.10 / 0.30
     - 110 / 48 / 64 / 108
     - not run
     - array, tt: 9.9 dBm, 6.8% (s0a30b0)
   * - 3: keepers on the off side's mid-nodes (10 um PMOS nmid to VDD on GN, 6 um NMOS
       pmid to VDD on GP in an isolated p-well), first-cut drivers (kept)
     - 0.34 / 0.14 / 0.09 / 0.34
     - 109 / 43 / 65 / 108
     - 1.67 / 2.10
     - pa, tt: 16.8 dBm, 19.9%; pa, fast -40 C: 18.2 dBm, 19.1%; array, fast 85 C:
       18.2 dBm, 23.0%

Slew control does what it should to the top plate at fast, -40 C, but it cannot hold one
slope across corners. The weak drive that sets 40 mV/ps at fast, -40 C gives about
13 mV/ps at tt, and the 250 fF gate of Mp1 takes about 100 ps to reach its plateau on that
current. The low side then turns on while Mp1 is still on, so at tt the stage draws
shoot-through current and barely swings (9.3 dBm). Gating the weak drive from a later tap
left GN never rising, because the tap lagged by about 150 ps. The feedback capacitors
themselves cost Cf VDD2 VDD per edge, 10 to 40 mW over the array. The keepers do not
touch the excursion, but they hold the off side's mid-nodes at VDD, which takes the array's
own drain stress down to 1.88 V at s0a30b0 and 1.97 V at s0a16b0 at fast, -40 C. The worst
drain stress of the whole core is then the preset cascode of a level shifter (2.10 V at
fast, -40 C, review case C5).

So neither stress row is met after three attempts, and both stay pending with these best
figures. Not tried yet: a corner-tracking reference current for the weak drive, a charge
kick that takes the gate to its plateau, a break-before-make interlock between the two
chains, the switch width, and Cu against L. Power and efficiency are not traded below their
rows for stress.

Since the attempts
------------------

Two later changes moved the stress figures without being stress attempts. The gate drive
was made stronger to bring the slow corner up (Design failures, Output stage starved at
slow), and its faster switch edges raised the excursion of a held cell from about 0.25 to
0.33 to 0.40 V. The worst gate stress of the pa bench went from 1.45 to 1.56 V at tt and
from 1.64 to 1.73 V at fast, always on ``xs31_xmn2`` gate to drain, while the drain stress
stayed near 2.09 V at fast, -40 C (single pa runs on the drive block's working copy of
commit 4fd39e9 and on commit 1d426c1, extracted array). The level shifter's preset no
longer has cascoded stacks (Design failures, Idle preset stuck at slow), so the preset
cascode that review case W2 named is gone, and the array's ``xs31_xmn2`` is now the worst
device on both rows at tt and fast. At slow the pa bench reads 1.35 and 1.39 V of gate
stress and 1.65 and 1.67 V of drain stress at -40 and 85 C, both inside their rows (commit
8bdbadd). The next attempt is still W1's slew control with break-before-make, which the
present drive does not give: its switches overlap by 12 to 47 ps.
