* The including deck sets from_standby as a parameter, and tone_gains,
* n_sequences, seq_lo and seq_hi in a control section ahead of this one.

.param a30 = 0.02        $ source EMF amplitude for -30 dBm available into 50 ohm
.param a_test = 0.02     $ source EMF amplitude for -30 dBm, the self-test power
.param rule = 9.5m       $ VTH below the idle level: the larger limit shift row, 7.5 mV, and a 2 mV guard
.param sequencer = 1     $ 0 for the tone gains, which the tester runs without the sequencer
.csparam rule = {rule}
.csparam a_test = {a_test}
.csparam supply = {vdd}
.csparam from_standby = {from_standby}

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* RF SOURCES
* The envelopes are rewritten by the control section before each run.
venv_lo env_lo 0 pwl(0 {a30} 1 {a30})
venv_hi env_hi 0 pwl(0 {a30} 1 {a30})
b_lo src_lo 0 v = v(env_lo)*sin(2*pi*2.14e9*time)
b_hi src_hi 0 v = v(env_hi)*sin(2*pi*5.25e9*time)
rs_lo src_lo rfin_lo 50
rs_hi src_hi rfin_hi 50

* TESTER
vvth vth_src 0 pwl(0 0.65 1 0.65)
rvth vth_src vth 50
ren_lo en_lo_src en_lo 50
ren_hi en_hi_src en_hi 50
rclk clk_src clk 50

.if (sequencer == 1)

* SEQUENCER
* rtl/selftest.sv runs in Icarus through d_cosim (make cosim builds the image). The
* tester clocks it at 100 MHz and releases its reset at 2 ns. It holds both user
* enables high and holds cal high through its threshold search, which is the only
* time the latch clock runs outside a test. A test begun from standby holds both
* user enables and cal low instead. The enables and the latch clock reach the
* macro through 80 ps bridges and 50 ohm, and result and done come back to the
* tester on their own nodes.
* d_cosim holds its outputs at 0 through the operating point. The wrapper gives
* the enables in both senses, so a run that starts with both bands on bridges
* the inverted pair and inverts it back, and a run from standby bridges the other.
vtester_clk tester_clk 0 pulse(0 {vdd} 5n 80p 80p 4.92n 10n)
vtester_rst tester_rst 0 pwl(0 0 2n 0 2.08n {vdd})
vtester_start tester_start 0 pwl(0 0 1 0)
vtester_cal tester_cal 0 pwl(0 {vdd} 1 {vdd})
vtester_user tester_user 0 {vdd*(1 - from_standby)}
asequencer_in [tester_clk tester_rst tester_start tester_cal tester_user tester_user dec]
+ [seq_clk seq_rst_n seq_start seq_cal seq_user_en_lo seq_user_en_hi seq_dec] sequencer_input
asequencer [seq_clk seq_rst_n seq_start seq_cal seq_user_en_lo seq_user_en_hi seq_dec]
+ [seq_en_lo_n seq_en_hi_n seq_en_lo seq_en_hi seq_latch_clk seq_result2 seq_result1 seq_result0 seq_done]
+ selftest
.if (from_standby == 1)
asequencer_en [seq_en_lo seq_en_hi] [en_lo_src en_hi_src] sequencer_output
.else
asequencer_en [seq_en_lo_n seq_en_hi_n] [en_lo_src en_hi_src] sequencer_output_inverted
.endif
asequencer_clk [seq_latch_clk] [clk_src] sequencer_output
asequencer_result [seq_result2 seq_result1 seq_result0 seq_done] [result2 result1 result0 done] sequencer_output
.model sequencer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model selftest d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/selftest.vvp"] delay=100p
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p
.model sequencer_output_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=80p t_fall=80p

.else

* TESTER ENABLES AND LATCH CLOCK
ven_lo en_lo_src 0 {vdd}
ven_hi en_hi_src 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 25.2n 80p 80p 19.92n 40n)

.endif

.control
* TIMING
* cal passes two flip-flops, so after reset latch_clk first rises at 55 ns and
* then every 40 ns. The sequencer takes DEC 10 ns after a rise, and the tester
* reads it then too. The idle search reads one compare a setting, from the second
* rise on, since DEC returns to zero in every reset and the latch keeps 0.02 mV of
* the decision before (latch_memory). The last search read is at rise n_search.
* VTH moves to the threshold 25 ns after it, one more rise compares against it
* unread, and the first step begins one clock cycle after the latch clock's next
* slot. The tester raises start 33 ns before that edge, so that the sequencer
* aligns to it, and drops cal at the same time. No test runs and cal is low at
* the slot 10 ns before each sequence's first step, so CLK must stay low there,
* which the runs check. A step takes 320 ns,
* its dummy compare rises 150 ns in and its judged compares 190, 230 and 270 ns in,
* done rises 960 ns after the first step, and the next sequence begins 1000 ns
* after the last. The runs check these times on the pins and stop if they differ.
* A test begun from standby runs in a transient of its own. The sequencer finds
* no band awake there, so it turns the low band on as it aligns, and with this
* start its first step begins t_wake later than from a band that is awake: 44
* cycles, which are WAKE (40) and the band's two flip-flops, rounded up to a slot.
let t_latch_first = 55n
let t_latch = 40n
let t_read = 10n
let t_clock = 10n
let n_search = 13
let t_wake = 0
let t_first_step = t_latch_first + t_latch*(n_search + 2) + t_clock
if from_standby gt 0
  let t_wake = 440n
  let t_first_step = t_latch_first + t_latch + t_clock + t_wake
end
let t_start = 33n
let t_tone = 60n
let t_sequence = 1000n
let t_step = 320n
let t_dummy = 150n
let t_judged = 190n
let t_done = 960n

* RESULTS KEPT ACROSS RUNS
setplot const
let vdd_level = supply
let half = supply/2
let flip = 0
let det_idle = 0
let errors = 0
let compare_errors = 0
let decisions = 0
let margin_min = 1
let failed = 0
let shift_lo = 0
let shift_hi = 0
let shift_both = 0
let found_lo = 0
let found_hi = 0
let found_both = 0
let planned = 9*n_sequences
let step_en_lo = vector(3)*0
let step_en_hi = vector(3)*0
let step_en_lo[0] = 1
let step_en_hi[1] = 1
let step_en_lo[2] = 1
let step_en_hi[2] = 1
let k = 0
let q = 0
let s = 0
let j = 0
let t = 0
let entry = 0
let expected = 0
let threshold = 0
let level = 0
let cleared = 0
let det_now = 0
let tone_lo = 0
let tone_hi = 0
let bit = 0
let got = 0
let want = 0
let en_lo_level = 0
let en_hi_level = 0
let low = 0
let high = 0
let middle = 0
let setting = 0
let t_stop = 0
let t_end = 0
let t_pause = 0
let t_expected = 0
let t_rise = 0
let t_find = 0
let t_dec = 0
let t_det = 0
let t_change = 0
let t_done_rise = 0
let votes = 0
let code = 0
let bench_code = 0
let shift = 0
let margin = 0
let gain_lo = 0
let gain_hi = 0
let gain_min = 0

* TONE GAINS
* The tester drives both enables high and clocks the latch itself, as no sequence
* runs. Trapezoidal steps of 5 ps keep the 5.25 GHz load within 0.05 dB of
* converged. The window holds exactly 214 and 525 periods of the two tones.
if tone_gains gt 0
  alterparam sequencer = 0
  reset
  option method=trapezoidal reltol=1e-3 gmin=1e-12
  save v(rfout)
  tran 5p 125n
  let t_end = time[length(time) - 1]
  if t_end lt 125n - 1p
    echo "ERROR: tone transient stopped early at $&t_end s"
    quit 1
  end
  let src_amp = 0.02
  let c_lo = v(rfout)*cos(2*pi*2.14e9*time)
  let s_lo = v(rfout)*sin(2*pi*2.14e9*time)
  let c_hi = v(rfout)*cos(2*pi*5.25e9*time)
  let s_hi = v(rfout)*sin(2*pi*5.25e9*time)
  meas tran i_c_lo integ c_lo from=20n to=120n
  meas tran i_s_lo integ s_lo from=20n to=120n
  meas tran i_c_hi integ c_hi from=20n to=120n
  meas tran i_s_hi integ s_hi from=20n to=120n
  let amp_lo = 2*sqrt(i_c_lo^2 + i_s_lo^2)/100n
  let amp_hi = 2*sqrt(i_c_hi^2 + i_s_hi^2)/100n
  let gain_lo = 20*log10(amp_lo/(src_amp/2))
  let gain_hi = 20*log10(amp_hi/(src_amp/2))
  let gain_min = gain_lo
  if gain_hi lt gain_lo
    let gain_min = gain_hi
  end
  echo "tone_gain_lo_db = $&gain_lo"
  echo "tone_gain_hi_db = $&gain_hi"
  echo "tone_gain_min_db = $&gain_min"
  alterparam sequencer = 1
  reset
end

* TESTER PROGRAM
* RF is off through the idle search. The tones of each sequence start 60 ns before
* its first step, and a start pulse of 20 ns precedes each sequence, by t_wake
* more from standby. cal falls as the first start pulse rises.
let start_pwl = vector(8*n_sequences + 4)*0
let env_lo_pwl = vector(4*n_sequences + 4)*0
let env_hi_pwl = vector(4*n_sequences + 4)*0
let q = 0
while q lt n_sequences
  let entry = t_first_step + t_sequence*q
  let t = entry - t_wake - t_start
  let start_pwl[8*q + 2] = t
  let start_pwl[8*q + 4] = t + 80p
  let start_pwl[8*q + 5] = vdd_level
  let start_pwl[8*q + 6] = t + 20n
  let start_pwl[8*q + 7] = vdd_level
  let start_pwl[8*q + 8] = t + 20n + 80p
  let t = entry - t_tone
  let env_lo_pwl[4*q + 2] = t
  let env_hi_pwl[4*q + 2] = t
  let env_lo_pwl[4*q + 4] = t + 1n
  let env_hi_pwl[4*q + 4] = t + 1n
  let env_lo_pwl[4*q + 5] = seq_lo[q]*a_test
  let env_hi_pwl[4*q + 5] = seq_hi[q]*a_test
  if q gt 0
    let env_lo_pwl[4*q + 3] = seq_lo[q - 1]*a_test
    let env_hi_pwl[4*q + 3] = seq_hi[q - 1]*a_test
  end
  let q = q + 1
end
let start_pwl[8*n_sequences + 2] = 1
let env_lo_pwl[4*n_sequences + 2] = 1
let env_hi_pwl[4*n_sequences + 2] = 1
let env_lo_pwl[4*n_sequences + 3] = seq_lo[n_sequences - 1]*a_test
let env_hi_pwl[4*n_sequences + 3] = seq_hi[n_sequences - 1]*a_test
let t_stop = t_first_step + t_sequence*(n_sequences - 1) + t_done + 20n
let t_run = t_stop
if from_standby eq 0
  alter @vtester_start[pwl] = start_pwl
  let t = t_first_step - t_start
  let t_change = t + 80p
  alter @vtester_cal[pwl] = [ 0 $&vdd_level $&t $&vdd_level $&t_change 0 ]
  alter @venv_lo[pwl] = env_lo_pwl
  alter @venv_hi[pwl] = env_hi_pwl
end

* SEARCH BEFORE A TEST FROM STANDBY
* That test must begin at the standby operating point, and Icarus runs its image
* only once in a process, so the search runs before it in a transient of its own
* without the sequencer. The tester then clocks the latch itself on the slots
* that cal would give, with both bands on and RF off.
if from_standby gt 0
  alterparam sequencer = 0
  reset
  alter @vclk[pulse] = [ 0 $&vdd_level $&t_latch_first 80p 80p 19.92n 40n ]
  alter @venv_lo[pwl] = [ 0 0 1 0 ]
  alter @venv_hi[pwl] = [ 0 0 1 0 ]
  let t_run = t_latch_first + t_latch*(n_search + 1)
end

* IDLE LEVEL THROUGH THE LATCH
* Icarus runs a compiled image only once in a process, so the search and every
* sequence are one transient, unless the test begins from standby. The run stops
* after each read, the tester sets VTH for the next compare 25 ns after that rise,
* while the latch is in reset, and the run resumes. With RF off and both bands on,
* VTH is bisected from 0.40 to 0.90 V over 13 settings. The flip point includes
* the latch offset, which the threshold then carries with it. Trapezoidal steps of
* 20 ps serve the search and the tones alike. ngspice cuts trtol to 1 in a deck
* with XSPICE parts, and xtrtol keeps the default of 7 that the other transient
* benches use.
option method=trapezoidal reltol=1e-3 gmin=1e-12
set xtrtol=7
if from_standby gt 0
  save v(dec) v(xdut.det) v(clk) v(en_lo) v(en_hi)
else
  save v(dec) v(xdut.det) v(clk) v(en_lo) v(en_hi) v(result2) v(result1) v(result0) v(done)
end
let low = 0.40
let high = 0.90
let k = 0
while k lt n_search
  let middle = (low + high)/2
  let t_expected = t_latch_first + t_latch*(k + 1)
  let t_pause = t_expected + t_read + 2n
  stop when time > $&t_pause

  * The first pause prints "Too many iterations without convergence", left over
  * from the operating point's first Newton attempt before gmin stepping.
  if k eq 0
    tran 20p $&t_run
  else
    resume
  end
  delete all
  let t_end = time[length(time) - 1]
  if t_end lt t_pause
    echo "ERROR: idle search setting $&k stopped early at $&t_end s"
    quit 1
  end

  * LATCH CLOCK AND ENABLES
  let t_find = t_expected - 2n
  let t_rise = -1
  meas tran t_rise when v(clk)=$&half rise=1 td=$&t_find
  if (t_rise lt t_find) | (t_rise gt t_find + 4n)
    echo "ERROR: no latch_clk rise near $&t_find s in the idle search"
    quit 1
  end
  let en_lo_level = -1
  meas tran en_lo_level find v(en_lo) at=$&t_rise
  let en_hi_level = -1
  meas tran en_hi_level find v(en_hi) at=$&t_rise
  if (en_lo_level lt 0.9*vdd_level) | (en_hi_level lt 0.9*vdd_level)
    echo "ERROR: a band is off in the idle search, EN_LO $&en_lo_level V, EN_HI $&en_hi_level V"
    quit 1
  end

  * DECISION
  let t_dec = t_rise + t_read
  let level = -1
  meas tran level find v(dec) at=$&t_dec
  let t = t_rise - 11n
  let t_det = t_rise - 1n
  let det_now = -1
  meas tran det_now avg v(xdut.det) from=$&t to=$&t_det
  if (level lt -0.5) | (det_now lt 0)
    echo "ERROR: idle search setting $&k failed"
    quit 1
  end
  if level gt vdd_level/2
    let high = middle
  else
    let low = middle
  end
  let det_idle = det_now

  * NEXT SETTING
  let setting = (low + high)/2
  if k eq n_search - 1
    let flip = setting
    let threshold = flip - rule
    let setting = threshold
  end
  let t_change = t_rise + 25n
  let t = t_change + 1n
  alter @vvth[pwl] = [ 0 $&middle $&t_change $&middle $&t $&setting ]
  let k = k + 1
end

* A search that ends at either end of its range found no flip, and the tester
* rejects the part there. Every planned step result then counts as wrong.
if (flip lt 0.41) | (flip gt 0.89)
  echo "calibration failed: DEC never flipped between 0.40 and 0.90 V, so the part is rejected"
  let rejected = 3*n_sequences
  let wrong_compares = 9*n_sequences
  echo "compare_errors = $&wrong_compares"
  echo "selftest_errors = $&rejected"
  quit 0
end
let offset_mv = 1000*(flip - det_idle)
echo "idle_vth_v = $&flip"
echo "det_idle_v = $&det_idle"
echo "calibration_offset_mv = $&offset_mv"

* SELF-TEST SEQUENCES
* VTH stays at the flip point less the rule from here on, as a DC tester holds it.
* The sequencer runs LO, HI and BOTH and keeps the majority of each step's three
* judged compares. A step expects a decision of 1 when one of its enabled bands is
* driven. A test from standby starts a new transient at the standby operating
* point, with both user enables and cal low and VTH at the threshold.
if from_standby gt 0
  alterparam sequencer = 1
  reset
  option method=trapezoidal reltol=1e-3 gmin=1e-12
  save v(dec) v(xdut.det) v(clk) v(en_lo) v(en_hi) v(result2) v(result1) v(result0) v(done)
  alter @vtester_start[pwl] = start_pwl
  alter @vtester_cal[pwl] = [ 0 0 1 0 ]
  alter @venv_lo[pwl] = env_lo_pwl
  alter @venv_hi[pwl] = env_hi_pwl
  alter @vvth[pwl] = [ 0 $&threshold 1 $&threshold ]
  tran 20p $&t_stop
else
  resume
end
let t_end = time[length(time) - 1]
if t_end lt t_stop - 1p
  echo "ERROR: self-test run stopped early at $&t_end s"
  quit 1
end

* SCHEDULE ON THE PINS
let q = 0
while q lt n_sequences
  let s = 0
  while s lt 3
    let entry = t_first_step + t_sequence*q + t_step*s
    let t = entry + 100n
    let got = -1
    meas tran got find v(en_lo) at=$&t
    let want = step_en_lo[s]*vdd_level
    if abs(got - want) gt 0.1*vdd_level
      echo "ERROR: EN_LO is $&got V at $&t s in sequence $&q, step $&s expects $&want V"
      quit 1
    end
    let got = -1
    meas tran got find v(en_hi) at=$&t
    let want = step_en_hi[s]*vdd_level
    if abs(got - want) gt 0.1*vdd_level
      echo "ERROR: EN_HI is $&got V at $&t s in sequence $&q, step $&s expects $&want V"
      quit 1
    end
    let j = 0
    while j lt 4
      let t_find = entry + t_dummy + t_latch*j - 2n
      let t_rise = -1
      meas tran t_rise when v(clk)=$&half rise=1 td=$&t_find
      if (t_rise lt t_find) | (t_rise gt t_find + 4n)
        echo "ERROR: no latch_clk rise near $&t_find s in sequence $&q"
        quit 1
      end
      let j = j + 1
    end
    let s = s + 1
  end

  * LATCH CLOCK STOPPED
  let t_find = t_first_step + t_sequence*q - 30n
  let t_rise = -1
  meas tran t_rise when v(clk)=$&half rise=1 td=$&t_find
  if (t_rise gt 0) & (t_rise lt t_find + 55n)
    echo "ERROR: latch_clk rose at $&t_rise s with no test running and cal low"
    quit 1
  end
  let q = q + 1
end

* DECISIONS
* DEC returns to zero while the latch clock is low, so it must be low 1 ns before
* each judged rise on CLK. It is read 10 ns after the rise, and det 1 ns before.
let q = 0
while q lt n_sequences
  let tone_lo = seq_lo[q]
  let tone_hi = seq_hi[q]
  let bench_code = 0
  let s = 0
  while s lt 3
    let entry = t_first_step + t_sequence*q + t_step*s
    let expected = (step_en_lo[s]*tone_lo + step_en_hi[s]*tone_hi) gt 0
    let votes = 0
    let j = 0
    while j lt 3
      let t_find = entry + t_judged + t_latch*j - 2n
      let t_rise = -1
      meas tran t_rise when v(clk)=$&half rise=1 td=$&t_find
      let t_dec = t_rise + t_read
      let t_det = t_rise - 1n
      let level = -1
      meas tran level find v(dec) at=$&t_dec
      let cleared = -1
      meas tran cleared find v(dec) at=$&t_det
      let det_now = -1
      meas tran det_now find v(xdut.det) at=$&t_det
      if (t_rise lt t_find) | (level lt -0.5) | (cleared lt -0.5) | (det_now lt 0)
        echo "ERROR: decision read failed near $&t_find s"
        let failed = failed + 1
      else
        let bit = level gt vdd_level/2
        if cleared gt vdd_level/2
          let bit = 1 - expected
        end
        let votes = votes + bit
        let decisions = decisions + 1
        if bit ne expected
          let compare_errors = compare_errors + 1
          echo "wrong compare: sequence $&q step $&s compare $&j dec $&level V, $&cleared V before, det $&det_now V"
        end
        let shift = det_idle - det_now
        let margin = (det_now + (flip - det_idle) - threshold)*(1 - 2*expected)
        if margin lt margin_min
          let margin_min = margin
        end
        let margin_mv = 1000*margin
        let shift_mv = 1000*shift
        echo "judged: sequence $&q step $&s compare $&j shift $&shift_mv mV margin $&margin_mv mV"
        if (s eq 0) & (tone_lo gt 0) & (tone_hi eq 0)
          let shift_lo = shift
          let found_lo = 1
        end
        if (s eq 1) & (tone_hi gt 0) & (tone_lo eq 0)
          let shift_hi = shift
          let found_hi = 1
        end
        if (s eq 2) & (tone_lo gt 0) & (tone_hi gt 0)
          let shift_both = shift
          let found_both = 1
        end
      end
      let j = j + 1
    end
    let bench_code = bench_code + (votes gt 1)*10^s
    let s = s + 1
  end

  * SEQUENCER RESULT
  * done must be low through the sequence and rise as the BOTH step ends, and
  * result is read 5 ns later. Each bit must sit at a rail, since an unknown
  * output leaves its bridge at half the supply.
  let entry = t_first_step + t_sequence*q
  let t = entry + t_step
  let got = -1
  meas tran got find v(done) at=$&t
  let t_find = entry + t_done - 2n
  let t_done_rise = -1
  meas tran t_done_rise when v(done)=$&half rise=1 td=$&t_find
  if (got lt -0.5) | (got gt 0.1*vdd_level) | (t_done_rise lt t_find) | (t_done_rise gt t_find + 4n)
    echo "ERROR: done did not rise at the end of sequence $&q"
    quit 1
  end
  let t = t_done_rise + 5n
  let code = 0
  let s = 0
  while s lt 3
    let got = -1
    if s eq 0
      meas tran got find v(result0) at=$&t
    end
    if s eq 1
      meas tran got find v(result1) at=$&t
    end
    if s eq 2
      meas tran got find v(result2) at=$&t
    end
    if (got lt -0.5) | ((got gt 0.1*vdd_level) & (got lt 0.9*vdd_level))
      echo "ERROR: result bit $&s reads $&got V at the end of sequence $&q"
      quit 1
    end
    let bit = got gt vdd_level/2
    let code = code + bit*10^s
    let expected = (step_en_lo[s]*seq_lo[q] + step_en_hi[s]*seq_hi[q]) gt 0
    if bit ne expected
      let errors = errors + 1
      echo "wrong step result: sequence $&q step $&s"
    end
    let s = s + 1
  end
  echo "result: sequence $&q reads $&code (BOTH HI LO), the majority of DEC on the pin $&bench_code"
  let q = q + 1
end

* FIGURES
if failed gt 0
  echo "ERROR: $&failed decision reads failed"
  quit 1
end
if decisions ne planned
  echo "ERROR: expected $&planned decisions, read $&decisions"
  quit 1
end
let margin_mv = 1000*margin_min
let shift_lo_mv = 1000*shift_lo
let shift_hi_mv = 1000*shift_hi
let shift_both_mv = 1000*shift_both
if found_lo gt 0
  echo "shift_lo_mv = $&shift_lo_mv"
end
if found_hi gt 0
  echo "shift_hi_mv = $&shift_hi_mv"
end
if found_both gt 0
  echo "shift_both_mv = $&shift_both_mv"
end
echo "selftest_margin_mv = $&margin_mv"
echo "compare_errors = $&compare_errors"
echo "selftest_errors = $&errors"
.endc
