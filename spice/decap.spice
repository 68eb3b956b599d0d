* Supply decoupling, MOS capacitors stacked VDD2 to VDD and VDD to VSS
.subckt decap VDD VDD2 VSS

* Each stack is 5.2 nF at tt (12.4 fF/um^2 in inversion). 1.5 nF sits right on the rails
* for the 2.4 GHz currents. The rest is damped by 0.15 ohm of poly, because the kit's MOS
* model has no channel resistance and undamped stacks let codes alternating every 12.5 ns
* build the package ring up to 0.1 V on VDD2. With 3.1 nF stacks the ring was 62 mV.

* VDD to VSS
* PMOS in their n-well on VDD, because an NMOS stack of this size leaks about 1.8 mA at
* fast, 85 C, against the 1 mA static row. A PMOS gate leaks about a tenth of that.
xmcl VDD VSS VDD VDD sg13_lv_pmos w=10u l=10u ng=1 m=1200 $ 1.5 nF, inversion under -VDD
xmcld dl VSS dl dl sg13_lv_pmos w=10u l=10u ng=1 m=3000 $ 3.7 nF, damped
xrl VDD dl VSS rppd w=100u l=0.5u m=14 $ 0.15 ohm, swept from 0.07 to 0.6 ohm for the least ring

* VDD2 to VDD
xmch VDD2 VDD VDD2 VDD2 sg13_lv_pmos w=10u l=10u ng=1 m=1200 $ 1.5 nF, n-well on VDD2
xmchd dh VDD dh dh sg13_lv_pmos w=10u l=10u ng=1 m=3000 $ 3.7 nF, damped
xrh VDD2 dh VSS rppd w=100u l=0.5u m=14

.ends decap
