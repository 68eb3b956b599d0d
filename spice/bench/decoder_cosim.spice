* Pawcap decoder RTL run by Icarus inside ngspice, bridged to the control lines
* Needs .param vdd and build/rtl/pawcap_decoder.vvp. Bus bits go to d_cosim MSB first, so
* every list below runs from the top bit down (cell 31 before cell 1).
*
* Icarus misses a reset that is already low at time zero, and every output reads 0 until
* the first event. Start dec_rst_n high and pull it low after a few hundred ps, so that
* the asynchronous reset acts at once. Note that d_cosim passes an unknown output on as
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
+ [ sela_in7 sela_in6 sela_in5 sela_in4 sela_in3 sela_in2 sela_in1 sela_in0 selb_in7
+ selb_in6 selb_in5 selb_in4 selb_in3 selb_in2 selb_in1 selb_in0 ena_in31 ena_in30 ena_in29
+ ena_in28 ena_in27 ena_in26 ena_in25 ena_in24 ena_in23 ena_in22 ena_in21 ena_in20 ena_in19
+ ena_in18 ena_in17 ena_in16 ena_in15 ena_in14 ena_in13 ena_in12 ena_in11 ena_in10 ena_in9
+ ena_in8 ena_in7 ena_in6 ena_in5 ena_in4 ena_in3 ena_in2 ena_in1 enb_in31 enb_in30 enb_in29
+ enb_in28 enb_in27 enb_in26 enb_in25 enb_in24 enb_in23 enb_in22 enb_in21 enb_in20 enb_in19
+ enb_in18 enb_in17 enb_in16 enb_in15 enb_in14 enb_in13 enb_in12 enb_in11 enb_in10 enb_in9
+ enb_in8 enb_in7 enb_in6 enb_in5 enb_in4 enb_in3 enb_in2 enb_in1 ] dec_dac
