wadband detector step from -30 to -20 dBm at each band
.include $ROOT/circuits/wadband.spice

.param a30 = 0.02       $ source EMF amplitude for -30 dBm available into 50 ohm
.param a20 = 0.0632     $ source EMF amplitude for -20 dBm
.param lo_on = 1 hi_on = 0
.param seg_lo = 150n    $ 321 periods at 2.14 GHz
.param seg_hi = 160n    $ 840 periods at 5.25 GHz

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* RF SOURCES
* Each tone starts at -30 dBm and rises to -20 dBm after one segment, in phase, since
* every segment holds a whole number of periods. The idle input sees only its 50 ohm.
vlo30 src_lo step_lo sin(0 {a30*lo_on} 2.14e9 0)
vlo20 step_lo 0 sin(0 {(a20-a30)*lo_on} 2.14e9 {seg_lo})
rs_lo src_lo rfin_lo 50
vhi30 src_hi step_hi sin(0 {a30*hi_on} 5.25e9 0)
vhi20 step_hi 0 sin(0 {(a20-a30)*hi_on} 5.25e9 {seg_hi})
rs_hi src_hi rfin_hi 50

* ENABLES, CLOCK AND THRESHOLD
ven en_src 0 dc {vdd}
ren_lo en_src en_lo 50
ren_hi en_src en_hi 50
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50


.control
set num_threads=1
save v(xdut.det)
set failed = 0

* LOW BAND
* Averages run over the last 42 periods of each segment (19.63 ns), and the
* 42 periods before them must agree within 1 mV to prove the level settled.
tran 20p 300n 0 20p
let window = 42/2.14e9
let seg = 150e-9
let t1 = seg - window
let t0 = seg - 2*window
let t3 = 2*seg - window
let t2 = 2*seg - 2*window
let end_lo = 2*seg
let lo30 = -1
let lo30_early = -1
let lo20 = -1
let lo20_early = -1
meas tran lo30 avg v(xdut.det) from=$&t1 to=$&seg
meas tran lo30_early avg v(xdut.det) from=$&t0 to=$&t1
meas tran lo20 avg v(xdut.det) from=$&t3 to=$&end_lo
meas tran lo20_early avg v(xdut.det) from=$&t2 to=$&t3
let stop = time[length(time)-1]
if stop lt end_lo - 1e-12
  echo "ERROR: low-band transient stopped early"
  set failed = 1
end
if (lo30 le 0) | (lo20 le 0) | (lo30_early le 0) | (lo20_early le 0)
  echo "ERROR: low-band det average failed"
  set failed = 1
end
if (abs(lo30 - lo30_early) gt 1e-3) | (abs(lo20 - lo20_early) gt 1e-3)
  echo "ERROR: low-band det not settled"
  set failed = 1
end
let step_lo = (lo30 - lo20)*1e3
set step_lo = "$&step_lo"
set det_lo30 = "$&lo30"
set det_lo20 = "$&lo20"
set failed_lo = $failed

* HIGH BAND
alterparam lo_on = 0
alterparam hi_on = 1
reset
tran 10p 320n 0 10p
let window = 105/5.25e9
let seg = 160e-9
let t1 = seg - window
let t0 = seg - 2*window
let t3 = 2*seg - window
let t2 = 2*seg - 2*window
let end_hi = 2*seg
let hi30 = -1
let hi30_early = -1
let hi20 = -1
let hi20_early = -1
meas tran hi30 avg v(xdut.det) from=$&t1 to=$&seg
meas tran hi30_early avg v(xdut.det) from=$&t0 to=$&t1
meas tran hi20 avg v(xdut.det) from=$&t3 to=$&end_hi
meas tran hi20_early avg v(xdut.det) from=$&t2 to=$&t3
let stop = time[length(time)-1]
set failed = 0
if stop lt end_hi - 1e-12
  echo "ERROR: high-band transient stopped early"
  set failed = 1
end
if (hi30 le 0) | (hi20 le 0) | (hi30_early le 0) | (hi20_early le 0)
  echo "ERROR: high-band det average failed"
  set failed = 1
end
if (abs(hi30 - hi30_early) gt 1e-3) | (abs(hi20 - hi20_early) gt 1e-3)
  echo "ERROR: high-band det not settled"
  set failed = 1
end
let step_hi = (hi30 - hi20)*1e3

* FIGURES
if $failed_lo = 0
  echo "det_lo30_v = $det_lo30"
  echo "det_lo20_v = $det_lo20"
  echo "step_lo_mv = $step_lo"
end
if $failed = 0
  echo "det_hi30_v = $&hi30"
  echo "det_hi20_v = $&hi20"
  echo "step_hi_mv = $&step_hi"
end
.endc
.end
