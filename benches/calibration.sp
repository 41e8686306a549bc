gotif calibration, whole top level from power-up with the search logic, rf input terminated
.include circuits/gotif.spice
.include circuits/logic.spice
.include benches/rf_match.spice

* supply, reference, clock and reset
* The host releases reset 100 ns after the supply has reached vdd. The bias lines and the ring
* settle within about 70 ns of power-up, and the logic waits a further 0.63 us before its first
* window, so the post script checks the bias lines at the release against their idle values.
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
iref vdd iref {iref}
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 200n 0 201n {vdd})
rreset reset_source rst_n 50

* block supply meters
vsupply_bias vdd vdd_bias 0
vsupply_mixer vdd vdd_mix 0
vsupply_oscillator vdd vdd_osc 0
vsupply_prescaler vdd vdd_pre 0
vsupply_if_amplifier vdd vdd_if 0
vsupply_envelope_detector vdd vdd_det 0
vsupply_comparator vdd vdd_cmp 0

* rf input terminated through the match
xmatch 0 rf_in 0 rf_match

xdut rf_in iref clk word0 word1 word2 word3 enable lo_div data_out
+ vdd_bias vdd_mix vdd_osc vdd_pre vdd_if vdd_det vdd_cmp 0 gotif_analog
xlogic clk rst_n lo_div word0 word1 word2 word3 done enable vdd 0
+ d_clk d_rst_n d_lo_div d_word0 d_word1 d_word2 d_word3 d_done d_enable logic_io
cload_data data_out 0 10f
cload_done done 0 10f

* wire estimates as in the top level
cw_word0 word0 0 5f
cw_word1 word1 0 5f
cw_word2 word2 0 5f
cw_word3 word3 0 5f

* calibration logic in icarus
acalibration [d_clk d_rst_n d_lo_div] [d_word3 d_word2 d_word1 d_word0 d_done d_enable] calibration_logic
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=100p

.save v(rst_n) v(done) v(enable) v(word0) v(word1) v(word2) v(word3) v(xdut.lo_ck) v(lo_div)
+ v(xdut.vbn) v(xdut.vbp) i(vsupply) i(vsupply_bias) i(vsupply_mixer) i(vsupply_oscillator)
+ i(vsupply_prescaler) i(vsupply_if_amplifier) i(vsupply_envelope_detector) i(vsupply_comparator)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option xtrtol=7
tran 1n 8.2u 0 50p
rusage time

* lo, prescaler and currents at full resolution
wrdata calibration_lo.txt v(xdut.lo_ck) v(lo_div) v(enable) v(xdut.vbn) v(xdut.vbp) i(vsupply) i(vsupply_bias) i(vsupply_mixer) i(vsupply_oscillator) i(vsupply_prescaler) i(vsupply_if_amplifier) i(vsupply_envelope_detector) i(vsupply_comparator)

* pins on the 1 ns output step
linearize v(rst_n) v(done) v(word0) v(word1) v(word2) v(word3)
wrdata calibration.txt v(rst_n) v(done) v(word0) v(word1) v(word2) v(word3)
.endc
.end
