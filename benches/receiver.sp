gotif receiver from power-up: reset, search with the logic in the loop, then a 1-0 pair
.include circuits/gotif.spice
.include circuits/logic.spice
.include benches/rf_match.spice

.param prf_dbm=-50
.param pair_start=7.8u
.param bit=5u

* supply, reference, clock and reset
* Reset is released 100 ns after the supply reaches vdd, as in the calibration bench, so done
* rises near 7.56 us. The chain has been powered since t=0 and has settled by then.
vsupply supply 0 pwl(0 0 100n {vdd})
rsupply supply vdd 0.5
iref vdd iref {iref}
vclock clock_src 0 pulse(0 {vdd} 50n 1n 1n 30.25n 62.5n)
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 200n 0 201n {vdd})
rreset reset_src rst_n 50

* rf generator, 50 ohm, ook envelope with 20 ns edges
venvelope envelope 0 pwl(0 0 {pair_start} 0 {pair_start+20n} 1 {pair_start+bit} 1 {pair_start+bit+20n} 0)
brf rf_emf 0 v = {2*sqrt(2*50*1e-3*pwr(10, prf_dbm/10))} * v(envelope) * sin(2*3.141592653589793*408e6*time)
xmatch rf_emf rf_in 0 rf_match

xdut rf_in iref clk rst_n data_out done vdd 0
+ d_clk d_rst_n d_lo_div d_word0 d_word1 d_word2 d_word3 d_done d_enable gotif
cload_data data_out 0 10f
cload_done done 0 10f

* calibration logic in icarus
acalibration [d_clk d_rst_n d_lo_div] [d_word3 d_word2 d_word1 d_word0 d_done d_enable] calibration_logic
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration.vvp"] delay=100p

.save v(data_out) v(clk) v(rst_n) v(done) v(xdut.word0) v(xdut.word1) v(xdut.word2) v(xdut.word3)
+ v(xdut.xcore.lo_ck)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option xtrtol=7
tran 50p 17.9u 0 50p
rusage time
wrdata receiver.txt v(data_out) v(clk) v(rst_n) v(done) v(xdut.word0) v(xdut.word1) v(xdut.word2) v(xdut.word3) v(xdut.xcore.lo_ck)
.endc
.end
