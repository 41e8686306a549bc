gotif calibration, oscillator, prescaler and their loads with the search logic from power-up
.include circuits/logic.spice
.include benches/rf_match.spice

.param chirp_start=1u
.param chirp_span=150n
.param chirp_low=300e6
.param chirp_high=2.1e9

* supply, reference, clock and reset
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
iref vdd iref {iref}
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 500n 0 501n {vdd})
rreset reset_source rst_n 50

* oscillator with the mixer as its lo load, rf input terminated through the match
xbias iref vbn vbp vdd 0 bias
xosc word0 word1 word2 word3 lo_p lo_n lo_ck vbn vbp vdd 0 oscillator
xmix rf_in lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xmatch 0 rf_in 0 rf_match

* prescaler on its own meter
vmeter_pre vdd vdd_pre 0
xpre lo_ck enable lo_div vdd_pre 0 prescaler

* decoupling as in the top level
xdecap_osc1 vdd 0 cap_cmim w=40u l=40u m=1
xdecap_osc2 vdd 0 cap_cmim w=40u l=40u m=1
xdecap_mix vdd 0 cap_cmim w=40u l=40u m=1

* wire estimates
cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_lo_ck lo_ck 0 5f
cw_enable enable 0 5f
cw_lo_div lo_div 0 5f
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f
cw_rf rf_in 0 10f
cw_word0 word0 0 5f
cw_word1 word1 0 5f
cw_word2 word2 0 5f
cw_word3 word3 0 5f
cw_done done 0 10f

* calibration logic in icarus
xlogic clk rst_n lo_div word0 word1 word2 word3 done enable vdd 0
+ d_clk d_rst_n d_lo_div d_word0 d_word1 d_word2 d_word3 d_done d_enable logic_io
acalibration [d_clk d_rst_n d_lo_div] [d_word3 d_word2 d_word1 d_word0 d_done d_enable] calibration_logic
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=100p

* prescaler test copy on its own supply, driven by a frequency chirp through a kit inverter
* The chirp holds a whole number of cycles and stops at its low rail, so the copy idles
* with a static clock before and after it.
vsupply_test supply_test 0 pwl(0 0 100n {vdd})
rsupply_test supply_test vdd_test 0.5
bchirp chirp_source 0 v = {vdd/2} * (1 - cos(2*3.141592653589793*(chirp_low*min(max(time - chirp_start, 0), chirp_span)
+ + 0.5*(chirp_high - chirp_low)/chirp_span*pwr(min(max(time - chirp_start, 0), chirp_span), 2))))
rchirp chirp_source chirp_in 50
xchirp_drive chirp_ck chirp_in vdd_test 0 sg13g2_inv_1
cw_chirp_ck chirp_ck 0 5f
xpre_test chirp_ck vdd_test chirp_div vdd_test 0 prescaler
xchirp_load chirp_load chirp_div vdd_test 0 sg13g2_buf_1
cw_chirp_div chirp_div 0 5f

.save v(rst_n) v(done) v(enable) v(lo_ck) v(lo_div) v(word0) v(word1) v(word2) v(word3) v(chirp_ck) v(chirp_div)
+ i(vmeter_pre)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option xtrtol=7
tran 1n 9u 0 50p
rusage time

* lo, prescaler and chirp at full resolution
wrdata calibration_lo.txt v(lo_ck) v(lo_div) v(enable) i(vmeter_pre) v(chirp_ck) v(chirp_div)

* pins on the 1 ns output step
linearize v(rst_n) v(done) v(word0) v(word1) v(word2) v(word3)
wrdata calibration.txt v(rst_n) v(done) v(word0) v(word1) v(word2) v(word3)
.endc
.end
