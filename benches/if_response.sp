gotif if_response: IF amplifier gain, offset loop gain and range in use, driven by the mixer and loaded by the detector and comparator

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref {iref}
xbias iref vbn vbp vdd 0 bias

* closed loop, as at the top level
* Both LO gates are held at vdd, where the switch pair shares the tail current as it does on
* average while switching, so the IF inputs sit at their operating common mode. A gate held at
* mid-supply instead starves the RF transconductor and lifts that common mode.
* The test signal rides on the gate drive and reaches the IF inputs through the mixer's own
* output resistance and poles.
rlo_p lo_p_drive lo_p 5k
vlo_p lo_p_drive 0 dc {vdd} ac 0.5
rlo_n lo_n_drive lo_n 5k
vlo_n lo_n_drive 0 dc {vdd} ac -0.5
rrf rf 0 50
xmix rf lo_p lo_n if_p if_n vbn vbp vdd 0 mixer
xif if_p if_n out_p out_n out_p out_n vbn vbp 0 vdd 0 if_amplifier
xdet out_p out_n det ref vbn vbp vdd 0 envelope_detector

* loop broken at the sense inputs
* Its mode source stays low for the receive figures and is raised for a second loop-gain run.
* The inductors close the loop at DC only, and the capacitors replace the sense inputs by the
* injected signal above a few hertz.
rbr_lo_p vdd br_lo_p 5k
rbr_lo_n vdd br_lo_n 5k
rbr_rf br_rf 0 50
xbr_mix br_rf br_lo_p br_lo_n br_if_p br_if_n vbn vbp vdd 0 mixer
xbr_if br_if_p br_if_n br_out_p br_out_n br_sense_p br_sense_n vbn vbp br_enable vdd 0 if_amplifier
vmode br_enable 0 dc 0
xbr_det br_out_p br_out_n br_det br_ref vbn vbp vdd 0 envelope_detector
lbreak_p br_out_p br_sense_p 1e6
lbreak_n br_out_n br_sense_n 1e6
cinject_p br_sense_p inject_p 1
cinject_n br_sense_n inject_n 1
vinject_p inject_p 0 dc 0 ac 0.5
vinject_n inject_n 0 dc 0 ac -0.5

* comparators on the detector outputs, strobed as at the top level
vclock clock_source 0 pulse(0 {vdd} 50n 1n 1n 30.25n 62.5n)
rclock clock_source clk 50
xcmp det ref clk data vbn vbp vdd 0 comparator
xbr_cmp br_det br_ref clk br_data vbn vbp vdd 0 comparator

* post-detection low-pass, a third detector driven in common mode
* The inductors copy the IF output's operating point onto its inputs, and the capacitors replace
* it by the common-mode test signal above a few hertz.
llp_p out_p lp_p 1e6
llp_n out_n lp_n 1e6
clp_p lp_p lp_drive 1
clp_n lp_n lp_drive 1
vlp lp_drive 0 dc 0 ac 1
xlp_det lp_p lp_n lp_det lp_ref vbn vbp vdd 0 envelope_detector
xlp_cmp lp_det lp_ref clk lp_data vbn vbp vdd 0 comparator

* wire estimates
cw_if_p if_p 0 5f
cw_if_n if_n 0 5f
cw_out_p out_p 0 5f
cw_out_n out_n 0 5f
cw_br_if_p br_if_p 0 5f
cw_br_if_n br_if_n 0 5f
cw_br_out_p br_out_p 0 5f
cw_br_out_n br_out_n 0 5f
cw_det det 0 3f
cw_ref ref 0 3f
cw_br_det br_det 0 3f
cw_br_ref br_ref 0 3f
cw_lp_det lp_det 0 3f
cw_lp_ref lp_ref 0 3f
cw_data data 0 5f
cw_br_data br_data 0 5f
cw_lp_data lp_data 0 5f

.control
set num_threads=1

* a failed meas or a missing vector keeps what was there, so every figure starts from a sentinel
let threshold_mv = -999
let out_offset_mv = -999
let inject_use = -999
let sense_use = -999
op
let out_cm_v = (v(out_p) + v(out_n)) / 2
let threshold_mv = 1000 * (v(ref) - v(det))
let out_offset_mv = 1000 * (v(out_p) - v(out_n))
let vdd_v = v(vdd)
set vdd_level = "$&vdd_v"

* offset loop range in use
* The injection pair shares one tail, so its current split is the use of its range. The sense
* pair's swing is the drop on both of its loads, which one side takes alone at full steering.
* A device name that is not found reads 0 without an error, so a current of 0 leaves the sentinel.
let inject_p = @n.xif.xm51.nsg13_lv_nmos[ids]
let inject_n = @n.xif.xm52.nsg13_lv_nmos[ids]
if inject_p > 1e-9
  if inject_n > 1e-9
    let inject_use = abs(inject_p - inject_n) / (inject_p + inject_n)
  end
end
let sense_use = abs(v(xif.x_p) - v(xif.x_n)) / (2 * v(vdd) - v(xif.x_p) - v(xif.x_n))
foreach figure threshold_mv out_offset_mv inject_use sense_use
  let value = $figure
  if value = -999
    echo "error: measurement $figure failed"
    quit 1
  end
end
let loop_range_use = inject_use
if sense_use > inject_use
  let loop_range_use = sense_use
end
set out_offset = "$&out_offset_mv"
echo "out_cm_v = $&out_cm_v"
echo "out_offset_mv = $&out_offset_mv"
echo "threshold_mv = $&threshold_mv"
echo "inject_use = $&inject_use"
echo "sense_use = $&sense_use"
echo "loop_range_use = $&loop_range_use"

ac dec 50 10 2g
let gain = db((v(out_p) - v(out_n)) / (v(if_p) - v(if_n)))
let loop = -(v(br_out_p) - v(br_out_n)) / (v(br_sense_p) - v(br_sense_n))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let lowpass = mag(v(lp_det))

* ac figures
let gain_min_db = -999
let gain_lo_db = -999
let gain_mid_db = -999
let highpass_khz = -999
let loop_gain_db = -999
let crossover_hz = -999
let crossover_phase = -999
let lowpass_ref = -999
let lowpass_hz = -999
meas ac gain_min_db min gain from=10meg to=50meg
meas ac gain_lo_db find gain at=370meg
meas ac gain_mid_db max gain from=1meg to=100meg
let gain_corner = gain_mid_db - 3
meas ac highpass_hz when gain=gain_corner cross=1
let highpass_khz = highpass_hz / 1000
meas ac loop_gain_db find loop_db at=10
meas ac crossover_hz when loop_db=0 cross=1
meas ac crossover_phase find loop_phase when loop_db=0 cross=1
let phase_margin_deg = 180 + crossover_phase
meas ac lowpass_ref find lowpass at=1k
let lowpass_corner = lowpass_ref / sqrt(2)
meas ac lowpass_hz when lowpass=lowpass_corner fall=1
let lowpass_khz = lowpass_hz / 1000

* fail the run on any missing figure
foreach figure gain_min_db gain_lo_db gain_mid_db highpass_khz loop_gain_db crossover_hz crossover_phase lowpass_ref lowpass_hz
  let value = $figure
  if value = -999
    echo "error: measurement $figure failed"
    quit 1
  end
end

echo "gain_min_db = $&gain_min_db"
echo "gain_lo_db = $&gain_lo_db"
echo "gain_mid_db = $&gain_mid_db"
echo "highpass_khz = $&highpass_khz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "crossover_hz = $&crossover_hz"
echo "lowpass_khz = $&lowpass_khz"

* DC offset left at the output, referred to the input by the mid-band gain
let residual_mv = abs($out_offset) / 10^(gain_mid_db / 20)
echo "residual_mv = $&residual_mv"

* acquisition mode loop gain
alter vmode dc = $vdd_level
ac dec 50 10 2g
let loop = -(v(br_out_p) - v(br_out_n)) / (v(br_sense_p) - v(br_sense_n))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let fast_crossover_hz = -999
let fast_crossover_phase = -999
let fast_loop_gain_db = -999
meas ac fast_loop_gain_db find loop_db at=10
meas ac fast_crossover_hz when loop_db=0 cross=1
meas ac fast_crossover_phase find loop_phase when loop_db=0 cross=1
foreach figure fast_loop_gain_db fast_crossover_hz fast_crossover_phase
  let value = $figure
  if value = -999
    echo "error: measurement $figure failed"
    quit 1
  end
end
let fast_phase_margin_deg = 180 + fast_crossover_phase
echo "fast_phase_margin_deg = $&fast_phase_margin_deg"
echo "fast_loop_gain_db = $&fast_loop_gain_db"
echo "fast_crossover_hz = $&fast_crossover_hz"
.endc
.end
