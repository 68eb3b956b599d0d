* Copy of the 2.3 nF on VDDF inside fe_supply, driven from VDDF, for the efficiency reading
* The E source follows VDDF without loading it, so i(efedecap) is the current that the
* regulator's decoupling gives up (positive) or takes while VDDF moves. The device must stay
* the same as xmdec in spice/fe_supply.spice; tests/benches.test compares the two lines.
efedecap fedecap 0 vddf 0 1
xfedecap fedecap 0 fedecap fedecap sg13_lv_pmos w=40u l=2u ng=4 m=2300
