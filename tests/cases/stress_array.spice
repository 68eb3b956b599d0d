* Stress probe test array, 49 leaves so that the device names span three lists
* Uses stress_leaf from stress_cells.spice.

.subckt stress_row g d s w nw vss
xleaf1 g d s w nw vss stress_leaf
xleaf2 g d s w nw vss stress_leaf
xleaf3 g d s w nw vss stress_leaf
xleaf4 g d s w nw vss stress_leaf
xleaf5 g d s w nw vss stress_leaf
xleaf6 g d s w nw vss stress_leaf
xleaf7 g d s w nw vss stress_leaf
xleaf8 g d s w nw vss stress_leaf
.ends

.subckt stress_array g hot d s w nw vss
xrow1 g d s w nw vss stress_row
xrow2 g d s w nw vss stress_row
xrow3 g d s w nw vss stress_row
xrow4 g d s w nw vss stress_row
xrow5 g d s w nw vss stress_row
xrow6 g d s w nw vss stress_row
xhot hot d s w nw vss stress_leaf
.ends
