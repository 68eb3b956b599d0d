* Front-end supply, VDDF at about VDD2/2 from an NMOS source follower
.subckt fe_supply VDD2 VSS VDDF

* replica divider
* Two diode-connected copies of the follower sit between equal resistors, so the middle node
* is VDD2/2 and the upper gate is VDD2/2 plus one Vgs at the replica current density.
xrtop VDD2 bias VSS rppd w=0.5u l=28u b=0 $ about 15 kohm, 40 uA of static current
xmrep bias bias mid mid sg13_lv_nmos w=2.5u l=0.2u ng=1 $ sets VDDF to VDD2/2 at an 18 mA load, the follower DIBL included
xmlow mid mid low low sg13_lv_nmos w=2.5u l=0.2u ng=1 $ copy of the replica, keeps mid at VDD2/2
xrbot low VSS VSS rppd w=0.5u l=28u b=0 $ equal to the top resistor

* gate filter
* About 200 ns, so the follower gate lags a 1 us VDD2 ramp by no more than 0.3 V.
xrfilt bias gate VSS rhigh w=0.5u l=37u b=0 $ about 100 kohm
xcfilt gate VSS cap_cmim w=36u l=36u $ about 2 pF, MIM because the gate sits near 1.8 V

* follower
xmfol VDD2 gate VDDF VDDF sg13_lv_nmos w=600u l=0.2u ng=60 $ wide, so VDDF falls only 8 mV per mA of load
xmdec VSS VDDF VSS VSS sg13_lv_nmos w=40u l=2u ng=4 m=1000 $ 1 nF, 2 um channels keep its RC near 15 ps

* isolated p-wells
* Each NMOS bulk is tied to its own source, which removes the body effect from the Vgs match.
xisorep mid VDD2 VSS isolbox w=6u l=6u $ around the replica
xisolow low VDD2 VSS isolbox w=6u l=6u $ around its copy
xisofol VDDF VDD2 VSS isolbox w=70u l=70u $ around the follower fingers

.ends fe_supply
