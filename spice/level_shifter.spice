* Capacitively coupled level shifter, VSS..VDD input to VDD..VDD2 output, non-inverting
.subckt level_shifter IN IDLE OUTH VDD VDD2 VSS

* input drivers, VDD domain
* A small first stage keeps the steering gate's load as it was, so its edges and the idle
* dummy's trim hold. The kick drivers behind it are sized for the 84 fF cap at slow.
xmpi ib IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ with the low driver's first stage, the same gate area as before
xmni ib IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmpa a ib VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3 $ 84 fF coupling cap; at 6.5 um the kick lost its pulses at slow, -40 C
xmna a ib VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
xmpb b a VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
xmnb b a VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* coupling
* xb carries the output buffer, so it gets the larger cap and the earlier kick. Below 60 fF
* the kick on xb fell short of the buffer threshold at slow, -40 C.
xcc_x b x cap_cmim w=4.5u l=4.5u
xcc_xb a xb cap_cmim w=7.5u l=7.5u

* restore latch, high domain
* Kept weak so that the coupled edge always wins (0.5 um lost every pulse at slow, -40 C).
* NMOS sit in the isolated p-well on VDD.
xmpl_x x xb VDD2 VDD2 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, holds the state between edges
xmnl_x x xb VDD VDD sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpl_xb xb x VDD2 VDD2 sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnl_xb xb x VDD VDD sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffer, high domain
xmpo1 xbb xb VDD2 VDD2 sg13_lv_pmos w=3.2u l=0.13u ng=1
xmno1 xbb xb VDD VDD sg13_lv_nmos w=8u l=0.13u ng=2 $ twice the PMOS, because at 4 um OUTH rose 30 ps late at slow, -40 C and Mp1 conducted for 40% of the period
xmpo2 OUTH xbb VDD2 VDD2 sg13_lv_pmos w=9u l=0.13u ng=3 $ drives the 40 um high driver
xmno2 OUTH xbb VDD VDD sg13_lv_nmos w=8u l=0.13u ng=2

* idle preset
* p and pb form a weak latch on VDD..VDD2 (NMOS in the isolated p-well), so neither leaves
* the high domain. While IDLE is high, p sits at VDD and mpre holds x at VDD2, which
* keeps Mp1 off. The caps below set the latch on every IDLE edge and during the ramp, and
* nothing draws current once it holds.
xmsinv idleb IDLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xmsinvn idleb IDLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmx p pb VDD2 VDD2 sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, so the kicks flip it
xmxb pb p VDD2 VDD2 sg13_lv_pmos w=0.15u l=1u ng=1
xmnx p pb VDD VDD sg13_lv_nmos w=0.15u l=0.3u ng=1 $ holds the low side at VDD against the kicks
xmnxb pb p VDD VDD sg13_lv_nmos w=0.15u l=0.3u ng=1
xmpre x p VDD2 VDD2 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ sets the main latch from the wrong state; at 3 um it held it against the first kicks after release (1.9 V across the latch at fast)

* kicks and power-up bias
* An IDLE edge flips the latch through these caps. During the ramp IDLE rises with VDD, so
* the same caps and the two small ones to the rails wake the latch in the idle state.
xcsp idleb p cap_cmim w=2.5u l=2.5u
xcspb IDLE pb cap_cmim w=5u l=5u
xcpup p VDD cap_cmim w=2u l=2u
xcpupb pb VDD2 cap_cmim w=2u l=2u

* isolated p-well of the high-domain NMOS
xiso VDD VDD2 VSS isolbox w=8u l=8u

.ends level_shifter
