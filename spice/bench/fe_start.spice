* Copies of the front-end regulator for the start state of the pa and settled benches
* Fed from the bench's sources and loaded by DC currents 10% either side of the front end's
* usual load (fitted against VDD), so that the initial operating point, which the core's .ic
* lines let converge, gives the regulator's settled VDDF and gate at two loads. The pre-run
* measures the real load and takes the start between the two. They draw from the sources
* ahead of the package, where no pin reading sees them.
.param iload_fit={19.3m + 24.9m*(vdd - 1.2)}
xfelow vdd_src vdd2_src 0 vddf_low vddf_low fe_supply
iloadlow vddf_low 0 {0.9*iload_fit}
xfehigh vdd_src vdd2_src 0 vddf_high vddf_high fe_supply
iloadhigh vddf_high 0 {1.1*iload_fit}
