* Bench connection for the opencore tests
xcore vdd_core 0
+ in_pin out_pin pawcap
