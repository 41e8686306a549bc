gotif prescaler alone, driven through a kit inverter by a chirp past the fastest lo
.param chirp_start=50n
.param chirp_span=200n
.param chirp_low=200e6
.param chirp_high=3e9

* own supply, enabled from power-up
vsupply supply 0 pwl(0 0 20n {vdd})
rsupply supply vdd 0.5

* chirp behind 50 ohm
* The chirp holds a whole number of cycles and stops at its low rail, so the prescaler sees a
* static clock before and after it.
bchirp chirp_source 0 v = {vdd/2} * (1 - cos(2*3.141592653589793*(chirp_low*min(max(time - chirp_start, 0), chirp_span)
+ + 0.5*(chirp_high - chirp_low)/chirp_span*pwr(min(max(time - chirp_start, 0), chirp_span), 2))))
rchirp chirp_source chirp_in 50
xdrive lo_ck chirp_in vdd 0 sg13g2_inv_1

xdut lo_ck vdd lo_div vdd 0 prescaler
xload divided_cell lo_div vdd 0 sg13g2_buf_1

* wire estimates as in the top level
cw_lo_ck lo_ck 0 5f
cw_lo_div lo_div 0 5f
cw_divided_cell divided_cell 0 2f

.save v(lo_ck) v(lo_div)
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p 270n 0 10p
rusage time
wrdata prescaler.txt v(lo_ck) v(lo_div)
.endc
.end
