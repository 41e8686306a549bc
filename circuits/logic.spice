* calibration logic interface, kit standard cells between the analog nets and the d_cosim bridges
* The d_cosim instance and its model are placed in each deck, because signoff substitutes $ROOT
* (the path of the compiled logic) in the deck text only. Bridge thresholds follow the deck's vdd.

.subckt logic_io clk rst_n lo_div word0 word1 word2 word3 done enable vdd vss
+ d_clk d_rst_n d_lo_div d_word0 d_word1 d_word2 d_word3 d_done d_enable

* input buffers
xbuf_clk clk_buf clk vdd vss sg13g2_buf_1
xbuf_rst_n rst_n_buf rst_n vdd vss sg13g2_buf_1
xbuf_lo_div lo_div_buf lo_div vdd vss sg13g2_buf_1

* wire estimate
cw_clk_buf clk_buf vss 2f
cw_rst_n_buf rst_n_buf vss 2f
cw_lo_div_buf lo_div_buf vss 2f

ain [clk_buf rst_n_buf lo_div_buf] [d_clk d_rst_n d_lo_div] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* output buffers
aout [d_word0 d_word1 d_word2 d_word3 d_done d_enable] [word0_in word1_in word2_in word3_in done_in enable_in] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

xbuf_word0 word0 word0_in vdd vss sg13g2_buf_1
xbuf_word1 word1 word1_in vdd vss sg13g2_buf_1
xbuf_word2 word2 word2_in vdd vss sg13g2_buf_1
xbuf_word3 word3 word3_in vdd vss sg13g2_buf_1
xbuf_done done done_in vdd vss sg13g2_buf_1
xbuf_enable enable enable_in vdd vss sg13g2_buf_1
.ends logic_io
