* gotif top level, hand-written above the xschem leaf cells

* analog core, each block on its own supply pin so that benches can meter it
.subckt gotif_analog rf_in iref clk word0 word1 word2 word3 enable lo_div data_out
+ vdd_bias vdd_mix vdd_osc vdd_pre vdd_if vdd_det vdd_cmp vss
xbias iref vbn vbp vdd_bias vss bias
xosc word0 word1 word2 word3 lo_p lo_n lo_ck vbn vbp vdd_osc vss oscillator
xpre lo_ck enable lo_div vdd_pre vss prescaler
xmix rf_in lo_p lo_n if_p if_n vbn vbp vdd_mix vss mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp enable vdd_if vss if_amplifier
xdet out_p out_n det ref vbn vbp vdd_det vss envelope_detector
xcmp det ref clk data_out vbn vbp vdd_cmp vss comparator

* decoupling, 2.4 pf each
xdecap_osc1 vdd_osc vss cap_cmim w=40u l=40u m=1
xdecap_osc2 vdd_osc vss cap_cmim w=40u l=40u m=1
xdecap_mix vdd_mix vss cap_cmim w=40u l=40u m=1
xdecap_if vdd_if vss cap_cmim w=40u l=40u m=1

* wire estimates
cw_lo_p lo_p vss 8f
cw_lo_n lo_n vss 8f
cw_lo_ck lo_ck vss 5f
cw_enable enable vss 5f
cw_lo_div lo_div vss 5f
cw_if_p if_p vss 5f
cw_if_n if_n vss 5f
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
cw_det det vss 3f
cw_ref ref vss 3f
cw_vbn vbn vss 20f
cw_vbp vbp vss 20f
cw_rf rf_in vss 10f
.ends gotif_analog

* whole receiver with its calibration logic interface; the d_cosim instance sits in the deck
.subckt gotif rf_in iref clk rst_n data_out done vdd vss
+ d_clk d_rst_n d_lo_div d_word0 d_word1 d_word2 d_word3 d_done d_enable
xcore rf_in iref clk word0 word1 word2 word3 enable lo_div data_out vdd vdd vdd vdd vdd vdd vdd vss gotif_analog
xlogic clk rst_n lo_div word0 word1 word2 word3 done enable vdd vss
+ d_clk d_rst_n d_lo_div d_word0 d_word1 d_word2 d_word3 d_done d_enable logic_io
cw_word0 word0 vss 5f
cw_word1 word1 vss 5f
cw_word2 word2 vss 5f
cw_word3 word3 vss 5f
.ends gotif
