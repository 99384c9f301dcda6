wadband enable time: EN rising to the band's gain within 0.5 dB of settled, other band on or both off before
.include $ROOT/circuits/wadband.spice

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* TONES
* -30 dBm available from each 50 ohm source. Only the band under test carries
* its tone, so the output holds one frequency.
vsig_lo src_lo 0 dc 0 sin(0 20m 2.14e9)
rs_lo src_lo rfin_lo 50
vsig_hi src_hi 0 dc 0 sin(0 0 5.25e9)
rs_hi src_hi rfin_hi 50

* ENABLES, CLOCK AND THRESHOLD
* The enable under test rises at 20 ns with 100 ps edges through 50 ohm. Each
* pin has a held source beside its step source, and the 50 ohm resistor of the
* source in use is swapped in by alter.
ven_step en_step_src 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ven_hold en_hold_src 0 dc {vdd}
rstep_lo en_step_src en_lo 50
rhold_lo en_hold_src en_lo 1e12
rstep_hi en_step_src en_hi 1e12
rhold_hi en_hold_src en_hi 50
roff_hi en_hi 0 1e12
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(rfout)
let t_edge = 20.05e-9
* The step runs end 105 ns after the edge, past the 100 ns wake-up limit.
let t_stop = 125e-9
let band_db = 0.5
let times = vector(3)
let gains = vector(3)
let settled = vector(3)
let k = 0
while k lt 3

* CASE SET-UP
* Case 0 steps EN_LO with EN_HI high, case 1 EN_HI with EN_LO high, and case 2
* EN_LO with EN_HI low, so the macro wakes from standby. The settled amplitude
* comes from a run with the stepped enable high from the start.
  if k eq 0
    let f_tone = 2.14e9
    let n_periods = 4
  end
  if k eq 1
    let f_tone = 5.25e9
    let n_periods = 10
    alter vsig_lo sin = [ 0 0 2.14e9 ]
    alter vsig_hi sin = [ 0 20m 5.25e9 ]
    alter rstep_lo = 1e12
    alter rhold_lo = 50
  end
  if k eq 2
    let f_tone = 2.14e9
    let n_periods = 4
    alter vsig_lo sin = [ 0 20m 2.14e9 ]
    alter vsig_hi sin = [ 0 0 5.25e9 ]
    alter rstep_hi = 1e12
    alter rhold_hi = 1e12
    alter roff_hi = 50
  end
  let window = n_periods/f_tone
  let points = 10*n_periods
  let step = window/points
  let omega = 2*pi*f_tone

* SETTLED RUN
  if k eq 1
    alter rstep_hi = 1e12
    alter rhold_hi = 50
  else
    alter rstep_lo = 1e12
    alter rhold_lo = 50
  end
  tran $&step 12n 0 $&step
  if length(time) lt 100
    echo "ERROR: settled run stopped early in case $&k"
    quit 1
  end
  linearize v(rfout)
  let phase_i = v(rfout)*sin(omega*time)
  let phase_q = v(rfout)*cos(omega*time)
  let last = length(time) - 1
  let first = last - 2*points
  let amp_i = mean(phase_i[first,last])
  let amp_q = mean(phase_q[first,last])
  let settled[k] = 2*sqrt(amp_i^2 + amp_q^2)
  if settled[k] le 1e-4
    echo "ERROR: no output tone in the settled run of case $&k"
    quit 1
  end
  let gains[k] = db(settled[k]/10m)
  destroy all

* STEP RUN
  if k eq 1
    alter rstep_hi = 50
    alter rhold_hi = 1e12
  else
    alter rstep_lo = 50
    alter rhold_lo = 1e12
  end
  tran $&step $&t_stop 0 $&step
  if length(time) lt 1000
    echo "ERROR: step run stopped early in case $&k"
    quit 1
  end
  linearize v(rfout)
  let phase_i = v(rfout)*sin(omega*time)
  let phase_q = v(rfout)*cos(omega*time)

* The enable time is the end of the last window whose amplitude lies more than
* 0.5 dB from the settled one. A band still outside at the end reads the whole span.
  let n_windows = floor((length(time) - 1)/points)
  let t_out = t_edge
  let j = 0
  while j lt n_windows
    let first = j*points
    let last = first + points - 1
    let amp_i = mean(phase_i[first,last])
    let amp_q = mean(phase_q[first,last])
    let error_db = abs(db(2*sqrt(amp_i^2 + amp_q^2)/settled[k]))
    if error_db gt band_db
      let t_out = time[last]
    end
    let j = j + 1
  end
  let times[k] = (t_out - t_edge)*1e9
  if times[k] lt 0
    let times[k] = 0
  end
  destroy all
  let k = k + 1
end
* FIGURES
let v = times[0]
echo "enable_lo_ns = $&v"
let v = times[1]
echo "enable_hi_ns = $&v"
let v = gains[0]
echo "settled_gain_lo_db = $&v"
let v = gains[1]
echo "settled_gain_hi_db = $&v"
let v = times[2]
echo "wake_lo_ns = $&v"
let v = gains[2]
echo "settled_gain_lo_alone_db = $&v"
.endc
.end
