* The including deck sets tone_gains, seq_run, seq_lo and seq_hi in a control
* section ahead of this one.

.param a30 = 0.02        $ source EMF amplitude for -30 dBm available into 50 ohm
.param a_test = 0.02     $ source EMF amplitude for -30 dBm, the self-test power
.param rule = 9.5m      $ VTH below the idle level: the larger limit shift row, 7.5 mV, and a 2 mV guard
.csparam rule = {rule}
.csparam a_test = {a_test}
.csparam supply = {vdd}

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
* The tester drives the enables and the latch clock through 50 ohm with 80 ps
* edges. The latch clock runs at 25 MHz and rises at 25.2 ns + 40 ns k in every run.
ven_lo en_lo_src 0 pwl(0 {vdd} 1 {vdd})
ven_hi en_hi_src 0 pwl(0 {vdd} 1 {vdd})
vclk clk_src 0 pulse(0 {vdd} 25.2n 80p 80p 19.92n 40n)
ren_lo en_lo_src en_lo 50
ren_hi en_hi_src en_hi 50
rclk clk_src clk 50
vvth vth_src 0 pwl(0 0.6 1 0.6)
rvth vth_src vth 50

.control
* SEQUENCE TIMING
* The first step begins at 75 ns, one cycle of the 100 MHz tester clock after a
* latch clock rise. Each step takes 320 ns, its dummy compare rises 150 ns in and
* its judged compares 190, 230 and 270 ns in. A sequence takes 960 ns, and the
* next one begins 1000 ns after the last. The enables change 0.2 ns after a step
* begins. The runs check these times on the macro's pins and stop if they differ.
let t_entry = 75n
let t_edge = 0.2n
let t_sequence = 1000n
let t_step = 320n
let t_dummy = 150n
let t_judged = 190n
let t_latch = 40n

* RESULTS KEPT ACROSS RUNS
setplot const
let vdd_level = supply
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
let run = 0
let n_runs = 0
let n_total = 0
let rf = 0
let found_lo = 0
let found_hi = 0
let found_both = 0
let n_sequences = 0
let planned = 0
let sequence_tone_lo = vector(4)*0
let sequence_tone_hi = vector(4)*0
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
let n = 0
let t = 0
let entry = 0
let expected = 0
let threshold = 0
let level = 0
let det_now = 0
let tone_lo = 0
let tone_hi = 0
let bit = 0
let got = 0
let want = 0
let low = 0
let high = 0
let middle = 0
let t_stop = 0
let t_end = 0
let t_read = 0
let t_det = 0
let t_before = 0
let t_after = 0
let low_level = 0
let high_level = 0
let votes = 0
let code = 0
let shift = 0
let margin = 0

* IDLE LEVEL THROUGH THE LATCH
* RF off and both bands on, VTH is bisected from 0.40 to 0.90 V over 13 short runs.
* The latch compares at 25, 65 and 105 ns, and DEC read 15 ns into the third
* compare says whether det sits below VTH. The flip point includes the latch
* offset, which the threshold then carries with it. Gear is used, because the last
* bisection steps leave the latch near balance, and trapezoidal steps stalled there
* at ff_cold ("timestep too small" at node x, 105.6 ns into the thirteenth run).
* Gear at the default reltol stalled the same way in one mismatch sample at ss_cold,
* so the search runs at reltol 1e-4, and the runs after it return to 1e-3. At
* reltol 1e-4 another sample at ss_cold stalled at node lg_lo, 105.8 ns into the
* seventh run; a gmin of 1e-11 S (the default 1e-12 S) carried it through, with
* V_flip 0.06 mV from a run with 20 ps steps at most, so the search keeps that gmin.
option method=gear reltol=1e-4 gmin=1e-11
save v(dec) v(xdut.det)
alter @venv_lo[pwl] = [ 0 0 1 0 ]
alter @venv_hi[pwl] = [ 0 0 1 0 ]
let low = 0.40
let high = 0.90
let k = 0
while k lt 13
  let middle = (low + high)/2
  alter @vvth[pwl] = [ 0 $&middle 1 $&middle ]
  tran 100p 130n
  let level = -1
  meas tran level find v(dec) at=120n
  let det_now = -1
  meas tran det_now avg v(xdut.det) from=94n to=104n
  if (level lt -0.5) | (det_now lt 0)
    echo "ERROR: idle search run $&k failed"
    quit 1
  end
  if level gt vdd_level/2
    let high = middle
  else
    let low = middle
  end
  let det_idle = det_now
  let k = k + 1
end
option reltol=1e-3 gmin=1e-12
let flip = (low + high)/2

* A search that ends at either end of its range found no flip, and the tester
* rejects the part there. Every planned step result then counts as wrong.
if (flip lt 0.41) | (flip gt 0.89)
  echo "calibration failed: DEC never flipped between 0.40 and 0.90 V, so the part is rejected"
  let n_total = length(seq_run)
  let rejected = 3*n_total
  let wrong_compares = 9*n_total
  echo "compare_errors = $&wrong_compares"
  echo "selftest_errors = $&rejected"
  quit 0
end
let offset_mv = 1000*(flip - det_idle)
echo "idle_vth_v = $&flip"
echo "det_idle_v = $&det_idle"
echo "calibration_offset_mv = $&offset_mv"
let threshold = flip - rule
alter @vvth[pwl] = [ 0 $&threshold 1 $&threshold ]

* TONE GAINS
* Trapezoidal steps of 5 ps keep the 5.25 GHz load within 0.05 dB of converged.
* The window holds exactly 214 and 525 periods of the two tones. Both enables
* are high, and VTH sits at the threshold.
if tone_gains gt 0
  option method=trapezoidal
  alter @venv_lo[pwl] = [ 0 $&a_test 1 $&a_test ]
  alter @venv_hi[pwl] = [ 0 $&a_test 1 $&a_test ]
  save v(rfout)
  tran 5p 125n
  if length(time) lt 1000
    echo "ERROR: tone transient stopped early"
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
  echo "tone_gain_lo_db = $&gain_lo"
  echo "tone_gain_hi_db = $&gain_hi"
  let gain_min = gain_lo
  if gain_hi lt gain_lo
    let gain_min = gain_hi
  end
  echo "tone_gain_min_db = $&gain_min"
end

* SELF-TEST RUNS
* The deck lists its sequences in seq_run, seq_lo and seq_hi, run by run. A run
* without RF takes Gear steps of 100 ps, since trapezoidal steps stalled at node
* lg_lo in one mismatch sample at ss_cold. With RF on, trapezoidal steps of 20 ps
* resolve the decisions. The tester changes the tones 60 ns before a sequence's
* first step and keeps the majority of each step's three judged compares as the
* step's result. A step expects a decision of 1 when one of its enabled bands is
* driven. VTH is set once, to the flip point less the rule, and held through
* every run, as a DC tester holds it.
save v(dec) v(xdut.det) v(clk) v(en_lo) v(en_hi)
let n_total = length(seq_run)
let n_runs = seq_run[n_total - 1] + 1
while run lt n_runs

  * SEQUENCES
  let n_sequences = 0
  let rf = 0
  let sequence_tone_lo = vector(4)*0
  let sequence_tone_hi = vector(4)*0
  let q = 0
  while q lt n_total
    if seq_run[q] eq run
      let sequence_tone_lo[n_sequences] = seq_lo[q]
      let sequence_tone_hi[n_sequences] = seq_hi[q]
      let rf = rf + seq_lo[q] + seq_hi[q]
      let n_sequences = n_sequences + 1
    end
    let q = q + 1
  end
  let planned = planned + 9*n_sequences
  let t_stop = t_entry + t_sequence*(n_sequences - 1) + 3*t_step + 10n

  * ENABLES AND TONES
  * Both bands are on between sequences. A sequence turns EN_HI off for the LO
  * step and EN_LO off for the HI step.
  let en_lo_pwl = vector(8*n_sequences + 4)*0
  let en_hi_pwl = vector(8*n_sequences + 4)*0
  let env_lo_pwl = vector(4*n_sequences + 4)*0
  let env_hi_pwl = vector(4*n_sequences + 4)*0
  let en_lo_pwl[1] = vdd_level
  let en_hi_pwl[1] = vdd_level
  let env_lo_pwl[1] = sequence_tone_lo[0]*a_test
  let env_hi_pwl[1] = sequence_tone_hi[0]*a_test
  let q = 0
  while q lt n_sequences
    let t = t_entry + t_sequence*q + t_edge
    let en_hi_pwl[8*q + 2] = t
    let en_hi_pwl[8*q + 3] = vdd_level
    let en_hi_pwl[8*q + 4] = t + 80p
    let en_hi_pwl[8*q + 6] = t + t_step
    let en_hi_pwl[8*q + 8] = t + t_step + 80p
    let en_hi_pwl[8*q + 9] = vdd_level
    let en_lo_pwl[8*q + 2] = t + t_step
    let en_lo_pwl[8*q + 3] = vdd_level
    let en_lo_pwl[8*q + 4] = t + t_step + 80p
    let en_lo_pwl[8*q + 6] = t + 2*t_step
    let en_lo_pwl[8*q + 8] = t + 2*t_step + 80p
    let en_lo_pwl[8*q + 9] = vdd_level
    let t = t_entry + t_sequence*q - 60n
    let env_lo_pwl[4*q + 2] = t
    let env_hi_pwl[4*q + 2] = t
    let env_lo_pwl[4*q + 4] = t + 1n
    let env_hi_pwl[4*q + 4] = t + 1n
    let env_lo_pwl[4*q + 5] = sequence_tone_lo[q]*a_test
    let env_hi_pwl[4*q + 5] = sequence_tone_hi[q]*a_test
    if q gt 0
      let env_lo_pwl[4*q + 3] = sequence_tone_lo[q - 1]*a_test
      let env_hi_pwl[4*q + 3] = sequence_tone_hi[q - 1]*a_test
    else
      let env_lo_pwl[3] = sequence_tone_lo[0]*a_test
      let env_hi_pwl[3] = sequence_tone_hi[0]*a_test
    end
    let q = q + 1
  end
  let en_lo_pwl[8*n_sequences + 2] = 1
  let en_lo_pwl[8*n_sequences + 3] = vdd_level
  let en_hi_pwl[8*n_sequences + 2] = 1
  let en_hi_pwl[8*n_sequences + 3] = vdd_level
  let env_lo_pwl[4*n_sequences + 2] = 1
  let env_hi_pwl[4*n_sequences + 2] = 1
  let env_lo_pwl[4*n_sequences + 3] = sequence_tone_lo[n_sequences - 1]*a_test
  let env_hi_pwl[4*n_sequences + 3] = sequence_tone_hi[n_sequences - 1]*a_test

  alter @ven_lo[pwl] = en_lo_pwl
  alter @ven_hi[pwl] = en_hi_pwl
  alter @venv_lo[pwl] = env_lo_pwl
  alter @venv_hi[pwl] = env_hi_pwl

  * TRANSIENT
  if rf eq 0
    option method=gear
    tran 100p $&t_stop
  else
    option method=trapezoidal
    tran 20p $&t_stop
  end
  let t_end = time[length(time) - 1]
  if t_end lt t_stop - 1p
    echo "ERROR: self-test run $&run stopped early"
    quit 1
  end

  * SCHEDULE ON THE PINS
  let q = 0
  while q lt n_sequences
    let s = 0
    while s lt 3
      let entry = t_entry + t_sequence*q + t_step*s
      let t = entry + 100n
      let got = -1
      meas tran got find v(en_lo) at=$&t
      let want = step_en_lo[s]*vdd_level
      if abs(got - want) gt 0.1*vdd_level
        echo "ERROR: EN_LO is $&got V at $&t s in run $&run, step $&s expects $&want V"
        quit 1
      end
      let got = -1
      meas tran got find v(en_hi) at=$&t
      let want = step_en_hi[s]*vdd_level
      if abs(got - want) gt 0.1*vdd_level
        echo "ERROR: EN_HI is $&got V at $&t s in run $&run, step $&s expects $&want V"
        quit 1
      end
      let j = 0
      while j lt 4
        let t = entry + t_dummy + t_latch*j
        let t_before = t - 2n
        let t_after = t + 2n
        let low_level = -1
        let high_level = -1
        meas tran low_level find v(clk) at=$&t_before
        meas tran high_level find v(clk) at=$&t_after
        if (low_level gt 0.1*vdd_level) | (low_level lt -0.5) | (high_level lt 0.9*vdd_level)
          echo "ERROR: no latch_clk rise at $&t s in run $&run"
          quit 1
        end
        let j = j + 1
      end
      let s = s + 1
    end
    let q = q + 1
  end

  * DECISIONS
  * DEC returns to zero while the latch clock is low, so it is read 15 ns after
  * each judged compare, and it must be low 1 ns before the compare. det is read
  * 1 ns before the compare.
  let q = 0
  while q lt n_sequences
    let tone_lo = sequence_tone_lo[q]
    let tone_hi = sequence_tone_hi[q]
    let code = 0
    let s = 0
    while s lt 3
      let entry = t_entry + t_sequence*q + t_step*s
      let expected = (step_en_lo[s]*tone_lo + step_en_hi[s]*tone_hi) gt 0
      let votes = 0
      let j = 0
      while j lt 3
        let t = entry + t_judged + t_latch*j
        let t_read = t + 15n
        let t_det = t - 1n
        let level = -1
        meas tran level find v(dec) at=$&t_read
        let cleared = -1
        meas tran cleared find v(dec) at=$&t_det
        let det_now = -1
        meas tran det_now find v(xdut.det) at=$&t_det
        if (level lt -0.5) | (cleared lt -0.5) | (det_now lt 0)
          echo "ERROR: decision read failed at $&t_read s"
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
            echo "wrong compare: run $&run sequence $&q step $&s compare $&j dec $&level V, $&cleared V before, det $&det_now V"
          end
          let shift = det_idle - det_now
          let margin = (det_now + (flip - det_idle) - threshold)*(1 - 2*expected)
          if margin lt margin_min
            let margin_min = margin
          end
          let margin_mv = 1000*margin
          let shift_mv = 1000*shift
          echo "judged: run $&run sequence $&q step $&s compare $&j shift $&shift_mv mV margin $&margin_mv mV"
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

      * STEP RESULT
      let bit = votes gt 1
      let code = code + bit*10^s
      if bit ne expected
        let errors = errors + 1
        echo "wrong step result: run $&run sequence $&q step $&s"
      end
      let s = s + 1
    end
    echo "result: run $&run sequence $&q reads $&code (BOTH HI LO)"
    let q = q + 1
  end
  let run = run + 1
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
