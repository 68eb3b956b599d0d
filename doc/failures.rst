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
