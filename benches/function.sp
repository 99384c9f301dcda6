wadband function: concurrent tones, then the self-test sequence
.include $ROOT/circuits/wadband.spice

.param a30 = 0.02     $ source EMF amplitude for -30 dBm available into 50 ohm
.param a20 = 0.0632   $ source EMF amplitude for -20 dBm, the self-test power

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* RF SOURCES
* Tones at -30 dBm until 130 ns for the gain window, then -20 dBm per the self-test steps.
venv_lo env_lo 0 pwl(0 {a30} 130n {a30} 131n 0 740n 0 741n {a20} 1940n {a20} 1941n 0)
venv_hi env_hi 0 pwl(0 {a30} 130n {a30} 131n 0 740n 0 741n {a20} 1340n {a20} 1341n 0
+ 1940n 0 1941n {a20})
b_lo src_lo 0 v = v(env_lo)*sin(2*pi*2.14e9*time)
b_hi src_hi 0 v = v(env_hi)*sin(2*pi*5.25e9*time)
rs_lo src_lo rfin_lo 50
rs_hi src_hi rfin_hi 50

* ENABLES, CLOCK AND THRESHOLD
* Steps of 200 ns from 140 ns: LO, HI, BOTH with RF off, both tones, LO tone alone, HI tone alone.
ven_lo en_lo_src 0 pwl(0 {vdd} 340n {vdd} 340.1n 0 540n 0 540.1n {vdd} 940n {vdd} 940.1n 0
+ 1140n 0 1140.1n {vdd} 1540n {vdd} 1540.1n 0 1740n 0 1740.1n {vdd} 2140n {vdd} 2140.1n 0
+ 2340n 0 2340.1n {vdd})
ven_hi en_hi_src 0 pwl(0 {vdd} 140n {vdd} 140.1n 0 340n 0 340.1n {vdd} 740n {vdd} 740.1n 0
+ 940n 0 940.1n {vdd} 1340n {vdd} 1340.1n 0 1540n 0 1540.1n {vdd} 1940n {vdd} 1940.1n 0
+ 2140n 0 2140.1n {vdd})
ren_lo en_lo_src en_lo 50
ren_hi en_hi_src en_hi 50
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.control
set num_threads=1

* IDLE DETECTOR LEVEL
op
let idle = v(xdut.det)
let threshold = idle - 0.01
echo "det_idle_v = $&idle"
alter vvth dc = threshold
set threshold = "$&threshold"

* TONE GAINS
* Trapezoidal steps of 5 ps keep the 5.25 GHz load within 0.05 dB of converged.
* The window holds exactly 214 and 525 periods of the two tones.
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

* SELF-TEST
* The decisions need no fine step, so this run takes 20 ps and repeats the first 125 ns.
save v(xdut.det) v(dec) v(vdd)
tran 20p 2560n
if length(time) lt 1000
  echo "ERROR: self-test transient stopped early"
  quit 1
end

* SELF-TEST DECISIONS
* Each step compares on the rising edges 110, 150 and 190 ns after its start.
* DEC is read 20 ns after each edge and det 1 ns before it.
linearize v(xdut.det) v(dec) v(vdd)
let threshold = $threshold
let step_start = 140n + 200n*vector(12)
let expected = vector(12)*0
let expected[3] = 1
let expected[4] = 1
let expected[5] = 1
let expected[6] = 1
let expected[8] = 1
let expected[10] = 1
let expected[11] = 1
let errors = 0
let decisions = 0
let margin_min = 1
let k = 0
while k lt 12
  let j = 0
  while j lt 3
    let t_edge = step_start[k] + 110n + 40n*j
    let index = floor((t_edge + 20n)/20p + 0.5)
    let level = v(dec)[index]
    let half = v(vdd)[index]/2
    let bit = level gt half
    let decisions = decisions + 1
    let miss = abs(bit - expected[k])
    if miss gt 0.5
      let errors = errors + 1
      echo "wrong decision: step $&k compare $&j dec $&level V"
    end
    let index = floor((t_edge - 1n)/20p + 0.5)
    let margin = (v(xdut.det)[index] - threshold)*(1 - 2*expected[k])
    if margin lt margin_min
      let margin_min = margin
    end
    let j = j + 1
  end
  let k = k + 1
end
if decisions ne 36
  echo "ERROR: expected 36 decisions"
  quit 1
end
let margin_mv = 1000*margin_min
echo "selftest_margin_mv = $&margin_mv"
echo "selftest_errors = $&errors"
.endc
.end
