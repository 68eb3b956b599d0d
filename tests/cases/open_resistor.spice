* A core with a bare resistor, which cannot be probed as a block
.subckt pawcap VDD VSS IN OUT
xfirst IN OUT VDD VSS inv
rload OUT VSS 1k
.ends pawcap
