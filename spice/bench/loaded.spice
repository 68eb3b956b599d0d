* Loaded state of the front-end regulator, for the .ic lines of the whole-core benches
* VDDF as the 80 ns settled bench reads it at s0a31b0, the mean of -40 and 85 C (slow 1.048,
* tt 1.195, fast 1.334 V), and the follower's Vgs of a regulator carrying the measured load
* at DC (0.881, 0.865 and 0.839 V), fitted against VDD. A start at VDD2/2 with the gate at
* rest would droop VDDF when the load starts and read the recovery as phase drift and as
* efficiency. The pa and settled benches refine this start with a pre-run of their own.
.param vddf_loaded={vdd2/2 - 0.0052 + 0.191*(vdd - 1.2) - 0.292*(vdd - 1.2)*(vdd - 1.2)}
.param gate_loaded={vddf_loaded + 0.865 - 0.175*(vdd - 1.2)}
