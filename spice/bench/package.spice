* Package on the VDD and VDD2 pins: 0.5 nH and 50 mohm each, 1 pF pad
* The deck sets sources on vdd_src and vdd2_src. Zero-volt sources measure what the core
* takes at its pins (vdd_core, vdd2_core).
rpkg1 vdd_src vdd_bond 50m
lpkg1 vdd_bond vdd_pin 0.5n
cpad1 vdd_pin 0 1p
vivdd vdd_pin vdd_core 0

rpkg2 vdd2_src vdd2_bond 50m
lpkg2 vdd2_bond vdd2_pin 0.5n
cpad2 vdd2_pin 0 1p
vivdd2 vdd2_pin vdd2_core 0
