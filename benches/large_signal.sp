wadband at the self-test power: load node swing, detector level and the shift of a band at the S21 limit
.include $ROOT/circuits/wadband.spice

.param a_test = 0.02   $ source EMF amplitude for -30 dBm, the self-test power
.param lo_amp = {a_test} hi_amp = {a_test}
.param lo_on = 1 hi_on = 1
.param rating = 1.6    $ SOA bound of every sg13_lv terminal pair
.csparam a_test = {a_test}
.csparam rating = {rating}
.csparam supply = {vdd}

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* RF SOURCES
* Both tones start at 60 ns, after the detector's level with RF off has been read.
venv env 0 pwl(0 0 60n 0 61n 1)
b_lo src_lo 0 v = {lo_amp}*v(env)*sin(2*pi*2.14e9*time)
b_hi src_hi 0 v = {hi_amp}*v(env)*sin(2*pi*5.25e9*time)
rs_lo src_lo rfin_lo 50
rs_hi src_hi rfin_hi 50

* ENABLES, CLOCK AND THRESHOLD
ven_lo en_lo_src 0 dc {lo_on*vdd}
ven_hi en_hi_src 0 dc {hi_on*vdd}
ren_lo en_lo_src en_lo 50
ren_hi en_hi_src en_hi 50
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.control
set num_threads=1
save v(rfout) v(xdut.out) v(xdut.xlna.xcore.x) v(xdut.det)

setplot const
let gain_lo = 0
let gain_hi = 0
let shift_lo = 0
let shift_hi = 0
let band = 0
let amp_set = 0
let p_test = 10*log10((a_test/2)^2/100*1000)

* BOTH TONES AT THE SELF-TEST POWER
* The 100 ns gain window holds exactly 214 and 525 periods of the two tones.
tran 10p 210n
if time[length(time) - 1] lt 209.9n
  echo "ERROR: transient with both tones stopped early"
  quit 1
end
let c_lo = v(rfout)*cos(2*pi*2.14e9*time)
let s_lo = v(rfout)*sin(2*pi*2.14e9*time)
let c_hi = v(rfout)*cos(2*pi*5.25e9*time)
let s_hi = v(rfout)*sin(2*pi*5.25e9*time)
let n_c_lo = v(xdut.out)*cos(2*pi*2.14e9*time)
let n_s_lo = v(xdut.out)*sin(2*pi*2.14e9*time)
let n_c_hi = v(xdut.out)*cos(2*pi*5.25e9*time)
let n_s_hi = v(xdut.out)*sin(2*pi*5.25e9*time)
let vds3 = v(xdut.out) - v(xdut.xlna.xcore.x)
let i_c_lo = 0
let i_s_lo = 0
let i_c_hi = 0
let i_s_hi = 0
let i_n_c_lo = 0
let i_n_s_lo = 0
let i_n_c_hi = 0
let i_n_s_hi = 0
let out_peak = -1
let vds_peak = -1
let det_off = -1
let det_on = -1
let det_on_early = -1
meas tran i_c_lo integ c_lo from=100n to=200n
meas tran i_s_lo integ s_lo from=100n to=200n
meas tran i_c_hi integ c_hi from=100n to=200n
meas tran i_s_hi integ s_hi from=100n to=200n
meas tran i_n_c_lo integ n_c_lo from=100n to=200n
meas tran i_n_s_lo integ n_s_lo from=100n to=200n
meas tran i_n_c_hi integ n_c_hi from=100n to=200n
meas tran i_n_s_hi integ n_s_hi from=100n to=200n
meas tran out_peak max v(xdut.out) from=100n to=210n
meas tran vds_peak max vds3 from=100n to=210n
meas tran det_off avg v(xdut.det) from=40n to=60n
meas tran det_on avg v(xdut.det) from=190n to=210n
meas tran det_on_early avg v(xdut.det) from=170n to=190n
if (out_peak lt 0) | (vds_peak lt 0) | (det_off lt 0) | (det_on lt 0) | (det_on_early lt 0)
  echo "ERROR: a measure of the run with both tones failed"
  quit 1
end
if abs(det_on - det_on_early) gt 1m
  echo "ERROR: det not settled with both tones"
  quit 1
end
let amp_lo = 2*sqrt(i_c_lo^2 + i_s_lo^2)/100n
let amp_hi = 2*sqrt(i_c_hi^2 + i_s_hi^2)/100n
let node_lo = 2*sqrt(i_n_c_lo^2 + i_n_s_lo^2)/100n
let node_hi = 2*sqrt(i_n_c_hi^2 + i_n_s_hi^2)/100n
if (amp_lo le 0) | (amp_hi le 0) | (node_lo le 0) | (node_hi le 0)
  echo "ERROR: tone amplitude measure failed"
  quit 1
end
let gain_lo = 20*log10(amp_lo/(a_test/2))
let gain_hi = 20*log10(amp_hi/(a_test/2))

* LIMIT OF THE NODE
* The node sits at VDD and carries both tones, and it is the follower's gate and
* M3's drain, so its peak against VSS is bounded by the rating. The input power
* that reaches the bound is extrapolated from the linear node gain, which the
* compression at that power makes conservative.
let headroom = rating - supply
let max_lo = p_test + 20*log10(headroom/node_lo)
let max_hi = p_test + 20*log10(headroom/node_hi)
let max_both = p_test + 20*log10(headroom/(node_lo + node_hi))
let out_peak_v = out_peak
let m3_vds_peak_v = vds_peak
let det_test_v = det_on
let det_test_shift_mv = 1000*(det_off - det_on)
let node_lo_mv = 1000*node_lo
let node_hi_mv = 1000*node_hi
echo "tone_gain_lo_db = $&gain_lo"
echo "tone_gain_hi_db = $&gain_hi"
echo "node_lo_mv = $&node_lo_mv"
echo "node_hi_mv = $&node_hi_mv"
echo "out_peak_v = $&out_peak_v"
echo "m3_vds_peak_v = $&m3_vds_peak_v"
echo "det_idle_v = $&det_off"
echo "det_test_v = $&det_test_v"
echo "det_test_shift_mv = $&det_test_shift_mv"
echo "max_input_lo_dbm = $&max_lo"
echo "max_input_hi_dbm = $&max_hi"
echo "max_input_both_dbm = $&max_both"

* A BAND AT THE S21 LIMIT
* Each band runs alone, as in its self-test step, with its tone lowered by the
* gain it has above 8 dB, so the load node swings as in a part whose S21 is at
* the limit. The shift is det with RF off minus det with that tone, read 120 ns
* after the tone starts, since at ss_cold det still moves 0.2 mV in 20 ns at 80 ns.
let band = 0
while band lt 2
  if band eq 0
    let amp_set = a_test*10^((8 - gain_lo)/20)
    alterparam lo_amp = $&amp_set
    alterparam hi_amp = 0
    alterparam lo_on = 1
    alterparam hi_on = 0
  else
    let amp_set = a_test*10^((8 - gain_hi)/20)
    alterparam lo_amp = 0
    alterparam hi_amp = $&amp_set
    alterparam lo_on = 0
    alterparam hi_on = 1
  end
  reset
  tran 10p 200n
  if time[length(time) - 1] lt 199.9n
    echo "ERROR: transient of the limit band $&band stopped early"
    quit 1
  end
  let d_off = -1
  let d_on = -1
  let d_on_early = -1
  meas tran d_off avg v(xdut.det) from=40n to=60n
  meas tran d_on avg v(xdut.det) from=180n to=200n
  meas tran d_on_early avg v(xdut.det) from=160n to=180n
  if (d_off lt 0) | (d_on lt 0) | (d_on_early lt 0)
    echo "ERROR: det measure of the limit band $&band failed"
    quit 1
  end
  if abs(d_on - d_on_early) gt 0.2m
    echo "ERROR: det of the limit band $&band not settled"
    quit 1
  end
  if band eq 0
    let shift_lo = 1000*(d_off - d_on)
  else
    let shift_hi = 1000*(d_off - d_on)
  end
  let band = band + 1
end
echo "limit_shift_lo_mv = $&shift_lo"
echo "limit_shift_hi_mv = $&shift_hi"
.endc
.end
