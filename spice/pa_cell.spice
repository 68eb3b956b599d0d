* One unary cell: steering gate, level shifter and both gate drivers
.subckt pa_cell PHIA PHIB ENA ENB GN GP VDDF VDD VDD2 VSS
xsteer PHIA PHIB ENA ENB out idle VDDF VDD VSS steer
xls out idle outh VDD VDD2 VSS level_shifter
xlow out GN VDD VSS driver_low
xhigh outh GP VDD VDD2 VSS driver_high
.ends pa_cell
