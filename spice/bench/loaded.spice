* Loaded state of the front-end regulator, for the .ic lines of the whole-core benches
* VDDF and the follower gate as the start-up bench read them with the phases running
* (slow 1.051 and 1.894 V, tt 1.189 and about 2.065 V, fast 1.325 and 2.205 V), fitted
* against VDD. A start at VDD2/2 with the gate at rest would droop VDDF when the load
* starts and read the recovery as phase drift and as efficiency.
.param vddf_loaded={vdd2/2 - 0.011 + 0.142*(vdd - 1.2)}
.param gate_loaded={vddf_loaded + 0.87}
