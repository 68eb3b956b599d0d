* Pawcap decoder RTL run by Icarus inside ngspice, bridged to the control lines
* Needs .param vdd and build/rtl/pawcap_decoder.vvp. Bus bits go to d_cosim MSB first, so
* every list below runs from the top bit down (cell 31 before cell 1).
*
* Icarus misses a reset that is already low at time zero, and every output reads 0 until
* the first event. Start dec_rst_n high and pull it low a few ps later, so that the
* asynchronous reset acts at once. Note that d_cosim passes an unknown output on as
* 0, so unknowns must be caught by the Icarus reset test, not here.
.model dec_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dec_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* The XSPICE default is 1 ns. We set 200 ps as an estimate of the decoder's clock to
* output delay, which the flow has not reported yet.
.model dec_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/pawcap_decoder.vvp"] delay=200p)

* Inputs: clk rst_n sector count_a count_b
adec_in [ dec_clk dec_rst_n dec_sector2 dec_sector1 dec_sector0 dec_counta4 dec_counta3
+ dec_counta2 dec_counta1 dec_counta0 dec_countb4 dec_countb3 dec_countb2 dec_countb1
+ dec_countb0 ]
+ [ d_dec_clk d_dec_rst_n d_dec_sector2 d_dec_sector1 d_dec_sector0 d_dec_counta4
+ d_dec_counta3 d_dec_counta2 d_dec_counta1 d_dec_counta0 d_dec_countb4 d_dec_countb3
+ d_dec_countb2 d_dec_countb1 d_dec_countb0 ] dec_adc

* Decoder
adec [ d_dec_clk d_dec_rst_n d_dec_sector2 d_dec_sector1 d_dec_sector0 d_dec_counta4
+ d_dec_counta3 d_dec_counta2 d_dec_counta1 d_dec_counta0 d_dec_countb4 d_dec_countb3
+ d_dec_countb2 d_dec_countb1 d_dec_countb0 ]
+ [ d_sela7 d_sela6 d_sela5 d_sela4 d_sela3 d_sela2 d_sela1 d_sela0
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0 d_ena31
+ d_ena30 d_ena29 d_ena28 d_ena27 d_ena26 d_ena25 d_ena24 d_ena23 d_ena22
+ d_ena21 d_ena20 d_ena19 d_ena18 d_ena17 d_ena16 d_ena15 d_ena14 d_ena13
+ d_ena12 d_ena11 d_ena10 d_ena9 d_ena8 d_ena7 d_ena6 d_ena5 d_ena4
+ d_ena3 d_ena2 d_ena1 d_enb31 d_enb30 d_enb29 d_enb28 d_enb27 d_enb26
+ d_enb25 d_enb24 d_enb23 d_enb22 d_enb21 d_enb20 d_enb19 d_enb18 d_enb17
+ d_enb16 d_enb15 d_enb14 d_enb13 d_enb12 d_enb11 d_enb10 d_enb9 d_enb8
+ d_enb7 d_enb6 d_enb5 d_enb4 d_enb3 d_enb2 d_enb1 ] null dec_rtl

* Outputs: sel_a sel_b en_a en_b
adec_out [ d_sela7 d_sela6 d_sela5 d_sela4 d_sela3 d_sela2 d_sela1 d_sela0
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0 d_ena31
+ d_ena30 d_ena29 d_ena28 d_ena27 d_ena26 d_ena25 d_ena24 d_ena23 d_ena22
+ d_ena21 d_ena20 d_ena19 d_ena18 d_ena17 d_ena16 d_ena15 d_ena14 d_ena13
+ d_ena12 d_ena11 d_ena10 d_ena9 d_ena8 d_ena7 d_ena6 d_ena5 d_ena4
+ d_ena3 d_ena2 d_ena1 d_enb31 d_enb30 d_enb29 d_enb28 d_enb27 d_enb26
+ d_enb25 d_enb24 d_enb23 d_enb22 d_enb21 d_enb20 d_enb19 d_enb18 d_enb17
+ d_enb16 d_enb15 d_enb14 d_enb13 d_enb12 d_enb11 d_enb10 d_enb9 d_enb8
+ d_enb7 d_enb6 d_enb5 d_enb4 d_enb3 d_enb2 d_enb1 ]
+ [ sela7_in sela6_in sela5_in sela4_in sela3_in sela2_in sela1_in sela0_in selb7_in
+ selb6_in selb5_in selb4_in selb3_in selb2_in selb1_in selb0_in ena31_in ena30_in ena29_in
+ ena28_in ena27_in ena26_in ena25_in ena24_in ena23_in ena22_in ena21_in ena20_in ena19_in
+ ena18_in ena17_in ena16_in ena15_in ena14_in ena13_in ena12_in ena11_in ena10_in ena9_in
+ ena8_in ena7_in ena6_in ena5_in ena4_in ena3_in ena2_in ena1_in enb31_in enb30_in enb29_in
+ enb28_in enb27_in enb26_in enb25_in enb24_in enb23_in enb22_in enb21_in enb20_in enb19_in
+ enb18_in enb17_in enb16_in enb15_in enb14_in enb13_in enb12_in enb11_in enb10_in enb9_in
+ enb8_in enb7_in enb6_in enb5_in enb4_in enb3_in enb2_in enb1_in ] dec_dac
