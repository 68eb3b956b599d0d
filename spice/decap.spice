* Supply decoupling, MOS capacitors stacked VDD2 to VDD and VDD to VSS
.subckt decap VDD VDD2 VSS

* Each stack is 2 nF at about 8 fF/um^2. The 10 um channels add a few ohm of series
* resistance in total, which damps the package resonance near 160 MHz.
xmcl VSS VDD VSS VSS sg13_lv_nmos w=10u l=10u ng=1 m=2500 $ 2 nF VDD to VSS, inversion under 1.2 V
xmch VDD2 VDD VDD2 VDD2 sg13_lv_pmos w=10u l=10u ng=1 m=2500 $ 2 nF VDD2 to VDD, n-well on VDD2

.ends decap
