* Whole-circuit bench: phase sources, package, match, control buffers and the core
* The deck adds its supply sources on vdd_src and vdd2_src, and its control sources.
.include phases.spice
.include package.spice
.include match.spice
.include buffers.spice
.include core.spice
.include ../pawcap.spice
.include ../pa_cell.spice
