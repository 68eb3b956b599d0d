Pawcap function bench: whole circuit with its decoder clocked, reset then two codes
.param vdd=1.2 vdd2=2.4 fc=2.4g

* bench and core
.include ../spice/bench/whole.spice
vsup1 vdd_src 0 {vdd}
vsup2 vdd2_src 0 {vdd2}

* regulator in its loaded state
.include ../spice/bench/loaded.spice
.ic v(xcore.vddf)={vddf_loaded} v(xcore.xfe.gate)={gate_loaded}
.include ../spice/bench/latches_core.spice

* decoder at 80 MHz
* Rising clock edges at 1.25 and 13.75 ns. Reset falls at 10 ps, so that the decoder drives
* its selects, and the front end draws its load, almost from the start. The inputs hold
* s0a31b0, then from 7.5 ns s3a10b9, which leaves cells 20 to 31 idle.
.include ../spice/bench/decoder_cosim.spice
vdec_clk dec_clk 0 pulse(0 {vdd} 1.225n 50p 50p 6.2n 12.5n)
vdec_rst dec_rst_n 0 pwl(0 {vdd} 5p {vdd} 15p 0 1.0n 0 1.05n {vdd})
vdec_sector0 dec_sector0 0 pwl(0 0 7.5n 0 7.55n {vdd})
vdec_sector1 dec_sector1 0 pwl(0 0 7.5n 0 7.55n {vdd})
vdec_sector2 dec_sector2 0 pwl(0 0)
vdec_counta0 dec_counta0 0 pwl(0 {vdd} 7.5n {vdd} 7.55n 0)
vdec_counta1 dec_counta1 0 pwl(0 {vdd})
vdec_counta2 dec_counta2 0 pwl(0 {vdd} 7.5n {vdd} 7.55n 0)
vdec_counta3 dec_counta3 0 pwl(0 {vdd})
vdec_counta4 dec_counta4 0 pwl(0 {vdd} 7.5n {vdd} 7.55n 0)
vdec_countb0 dec_countb0 0 pwl(0 0 7.5n 0 7.55n {vdd})
vdec_countb1 dec_countb1 0 pwl(0 0)
vdec_countb2 dec_countb2 0 pwl(0 0)
vdec_countb3 dec_countb3 0 pwl(0 0 7.5n 0 7.55n {vdd})
vdec_countb4 dec_countb4 0 pwl(0 0)

* Windows
* The idle window lies between reset and the first edge. Code 1 is read in the last two
* periods before the second edge, 11 ns after the array starts, when the ring of the package
* and decap from that start has died down. Code 2 is read 5.8 ns after its edge. At slow the
* output only reaches the new code 2.5 ns after the edge (SEL and EN buffers, the sector
* change through the front end, the match), so the earlier window read the step itself.
.control
save v(out)
tran 1p 20.45n 0 5p
let fc = 2.4e9
let tidle0 = 0.41666667e-9
let tidle1 = 1.25e-9
let tcode1a = 12.5e-9
let tcode1b = 13.333333e-9
let tcode2a = 19.583333e-9
let tcode2b = 20.416667e-9
let sector1 = 0
let counta1 = 31
let countb1 = 0
let sector2 = 3
let counta2 = 10
let countb2 = 9
print fc tidle0 tidle1 tcode1a tcode1b tcode2a tcode2b sector1 counta1 countb1 sector2 counta2 countb2 > meta.txt
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(out)
rusage time
.endc
.end
