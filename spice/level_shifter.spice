* Capacitively coupled level shifter, VSS..VDD input to VDD..VDD2 output, non-inverting
.subckt level_shifter IN IDLE OUTH VDD VDD2 VSS

* input drivers, VDD domain
* A small first stage keeps the steering gate's load as it was, so its edges and the idle
* dummy's trim hold. The kick drivers behind it are free to be wide, because the VDD pin
* returns more power at peak code than these stages draw.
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
xmno1 xbb xb VDD VDD sg13_lv_nmos w=4u l=0.13u ng=1 $ wider than the PMOS, because xb tops out 0.2 V under VDD2 at slow
xmpo2 OUTH xbb VDD2 VDD2 sg13_lv_pmos w=9u l=0.13u ng=3 $ drives the 40 um high driver
xmno2 OUTH xbb VDD VDD sg13_lv_nmos w=8u l=0.13u ng=2

* idle preset
* Cascoded DCVS shift of IDLE into the high domain. The PMOS cascodes stop a pulled side
* near VDD + |Vtp|, so the stacks are wide to get the cross pair well past its flip point.
* While IDLE is high, p sits low and mpre forces x to VDD2, so xb and OUTH sit at VDD
* and Mp1 stays off.
xmsinv idleb IDLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ IDLE arrives on VDDF, close to VDD
xmsinvn idleb IDLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmsi r IDLE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ twice the cross PMOS, through two cascodes
xmsn q VDD r VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ cascode, limits r to VDD - Vtn
xmsp p VDD q VDD2 sg13_lv_pmos w=0.6u l=0.13u ng=1 $ cascode, limits p to VDD + |Vtp|
xmsib rb idleb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmsnb qb VDD rb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xmspb pb VDD qb VDD2 sg13_lv_pmos w=0.6u l=0.13u ng=1
xmx p pb VDD2 VDD2 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ a tenth of the stack cascodes, so the stacks win
xmxb pb p VDD2 VDD2 sg13_lv_pmos w=0.3u l=0.13u ng=1
xcsp idleb p cap_cmim w=3.65u l=3.65u $ 20 fF kick on each edge, the cross pair alone takes nanoseconds from the cascode floor
xcspb IDLE pb cap_cmim w=3.65u l=3.65u
xmpre x p VDD2 VDD2 sg13_lv_pmos w=3u l=0.13u ng=1 $ ten times the latch NMOS, so it flips a latch that powered up the wrong way

* isolated p-well of the high-domain NMOS
xiso VDD VDD2 VSS isolbox w=8u l=8u

.ends level_shifter
