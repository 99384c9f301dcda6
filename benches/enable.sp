wadband enable time: EN edge to the band's gain within 0.5 dB of settled, for every enable transition of the self-test
.include $ROOT/circuits/wadband.spice

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* TONES
* -30 dBm available from each 50 ohm source. Only the band under test carries
* its tone, so the output holds one frequency.
vsig_lo src_lo 0 dc 0 sin(0 0 2.14e9)
rs_lo src_lo rfin_lo 50
vsig_hi src_hi 0 dc 0 sin(0 0 5.25e9)
rs_hi src_hi rfin_hi 50

* ENABLES, CLOCK AND THRESHOLD
* Each enable has its own 50 ohm source with its edge at 20 ns and 100 ps edges.
* The control section sets the levels before and after the edge for each case.
ven_lo en_lo_src 0 pulse(0 0 20n 100p 100p 1 2)
ren_lo en_lo_src en_lo 50
ven_hi en_hi_src 0 pulse(0 0 20n 100p 100p 1 2)
ren_hi en_hi_src en_hi 50
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(rfout)
let supply = @vdd[dc]
let t_edge = 20.05e-9
let band_db = 0.5
let ratio_low = 10^(-band_db/20)
let ratio_high = 10^(band_db/20)

* CASES
* Cases in order: enable_lo, enable_hi, wake_lo, lo_to_hi, wake_hi. Enable
* levels are in units of VDD before and after the edge, and the settled run
* holds both pins at their after levels from the start. wake_hi ends in the
* same state as lo_to_hi, so it reuses that settled run.
compose tone_hi values 0 1 0 1 1
compose lo_before values 0 1 0 1 0
compose lo_after values 1 1 1 0 0
compose hi_before values 1 0 0 0 0
compose hi_after values 1 1 0 1 1
compose settled_case values 0 1 2 3 3
compose run_ns values 125 125 125 125 125
let n_cases = length(tone_hi)
let times = vector(n_cases)
let gains = vector(n_cases)
let settled = vector(n_cases)
let k = 0
while k lt n_cases

* CASE SET-UP
  if tone_hi[k] eq 1
    let f_tone = 5.25e9
    let n_periods = 10
    alter vsig_lo sin = [ 0 0 2.14e9 ]
    alter vsig_hi sin = [ 0 20m 5.25e9 ]
  else
    let f_tone = 2.14e9
    let n_periods = 4
    alter vsig_lo sin = [ 0 20m 2.14e9 ]
    alter vsig_hi sin = [ 0 0 5.25e9 ]
  end
  let window = n_periods/f_tone
  let points = 10*n_periods
  let step = window/points
  let omega = 2*pi*f_tone
  let lo_start = lo_before[k]*supply
  let lo_end = lo_after[k]*supply
  let hi_start = hi_before[k]*supply
  let hi_end = hi_after[k]*supply
  let t_stop = run_ns[k]*1e-9

* SETTLED RUN
  let reference = settled_case[k]
  if reference lt k
    let settled[k] = settled[reference]
    let gains[k] = gains[reference]
  else
    alter ven_lo pulse = [ $&lo_end $&lo_end 20n 100p 100p 1 2 ]
    alter ven_hi pulse = [ $&hi_end $&hi_end 20n 100p 100p 1 2 ]
    tran $&step 12n 0 $&step
    if time[length(time) - 1] lt 11.99e-9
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
  end

* STEP RUN
  alter ven_lo pulse = [ $&lo_start $&lo_end 20n 100p 100p 1 2 ]
  alter ven_hi pulse = [ $&hi_start $&hi_end 20n 100p 100p 1 2 ]
  tran $&step $&t_stop 0 $&step
  if time[length(time) - 1] lt t_stop - step
    echo "ERROR: step run stopped early in case $&k"
    quit 1
  end
  linearize v(rfout)
  let phase_i = v(rfout)*sin(omega*time)
  let phase_q = v(rfout)*cos(omega*time)

* The enable time is the end of the last window whose amplitude lies more than
* 0.5 dB from the settled one. A band still outside at the end reads the whole
* span. The window is judged on the amplitude ratio, so a silent window before
* the edge needs no logarithm of zero.
  let n_windows = floor((length(time) - 1)/points)
  let t_out = t_edge
  let j = 0
  while j lt n_windows
    let first = j*points
    let last = first + points - 1
    let amp_i = mean(phase_i[first,last])
    let amp_q = mean(phase_q[first,last])
    let ratio = 2*sqrt(amp_i^2 + amp_q^2)/settled[k]
    if ratio lt ratio_low
      let t_out = time[last]
    end
    if ratio gt ratio_high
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
let v = times[3]
echo "lo_to_hi_ns = $&v"
let v = times[4]
echo "wake_hi_ns = $&v"
let v = gains[3]
echo "settled_gain_hi_alone_db = $&v"
.endc
.end
