* Capacitively coupled level shifter, VSS..VDD input to VDD..VDD2 output, inverting
.subckt level_shifter IN IDLE OUTH VDD VDD2 VSS

* input drivers, VDD domain
* complementary edges for both sides of the latch
xmpa a IN VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ 45 fF coupling cap plus junctions; at 1.5 um the kick took 150 ps at slow, -40 C
xmna a IN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmpb b a VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 $ same as the first stage, so both caps see the same edge
xmnb b a VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* coupling
* 30 fF against about 10 fF on the latch node, so an edge moves the node by 0.9 V. xb also
* carries the output buffer and the preset drain, so its cap is larger for the same kick.
xcc_x b x cap_cmim w=4.5u l=4.5u
xcc_xb a xb cap_cmim w=5.5u l=5.5u

* restore latch, high domain
* Kept weak so that the coupled edge always wins. NMOS sit in the isolated p-well on VDD.
xmpl_x x xb VDD2 VDD2 sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, holds the state between edges
xmnl_x x xb VDD VDD sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpl_xb xb x VDD2 VDD2 sg13_lv_pmos w=0.3u l=0.13u ng=1
xmnl_xb xb x VDD VDD sg13_lv_nmos w=0.3u l=0.13u ng=1

* output buffer, high domain
* Taken from xb, which the first input stage pushes on both edges, so rise and fall match.
xmpo1 xbb xb VDD2 VDD2 sg13_lv_pmos w=1u l=0.13u ng=1 $ small, keeps the latch node light
xmno1 xbb xb VDD VDD sg13_lv_nmos w=1u l=0.13u ng=1 $ as wide as the PMOS, because xb tops out 0.1 V under VDD2 at slow
xmpo2 OUTH xbb VDD2 VDD2 sg13_lv_pmos w=3u l=0.13u ng=1 $ drives the first high-chain stage, about 10 fF
xmno2 OUTH xbb VDD VDD sg13_lv_nmos w=3u l=0.13u ng=1 $ full swing at slow, -40 C

* idle preset
* Cascoded DCVS shift of IDLE into the high domain. The PMOS cascodes stop a pulled side
* near VDD + |Vtp|, so the stacks are wide to get the cross pair well past its flip point.
* While IDLE is high, p sits low and mpre forces xb to VDD2, which keeps Mp1 off.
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
xmpre xb p VDD2 VDD2 sg13_lv_pmos w=3u l=0.13u ng=1 $ ten times the latch NMOS, so it flips a latch that powered up the wrong way

* isolated p-well of the high-domain NMOS
xiso VDD VDD2 VSS isolbox w=8u l=8u

.ends level_shifter
