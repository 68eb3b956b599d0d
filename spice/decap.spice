* Supply decoupling, MOS capacitors stacked VDD2 to VDD and VDD to VSS
.subckt decap VDD VDD2 VSS

* Each stack is 3.1 nF at tt (12.4 fF/um^2 in inversion). A third of it sits right on
* the rails for the 2.4 GHz currents. The rest is damped by 0.3 ohm of poly, because
* the kit's MOS model has no channel resistance and the undamped stacks let codes
* alternating every 12.5 ns build the package ring up to 0.1 V on VDD2.

* VDD to VSS
xmcl VSS VDD VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=800 $ 1 nF, inversion under VDD
xmcld VSS dl VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=1700 $ 2.1 nF, damped
xrl VDD dl VSS rppd w=100u l=0.5u m=7 $ 0.3 ohm, near sqrt(L/C) of the package and stack

* VDD2 to VDD
xmch VDD2 VDD VDD2 VDD2 sg13_lv_pmos w=10u l=10u ng=1 m=800 $ 1 nF, n-well on VDD2
xmchd dh VDD dh dh sg13_lv_pmos w=10u l=10u ng=1 m=1700 $ 2.1 nF, damped
xrh VDD2 dh VSS rppd w=100u l=0.5u m=7

.ends decap
