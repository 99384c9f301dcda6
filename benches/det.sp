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

* BANDS
* Band 0 is 2.14 GHz with 150 ns segments, band 1 is 5.25 GHz with 160 ns segments,
* both in 20 ps steps. Averages run over the last 42 or 105 periods of
* each segment (about 20 ns), and the same span before them must agree within 1 mV
* to prove the level settled.
let band = 0
while band lt 2
  if band eq 0
    let freq = 2.14e9
    let periods = 42
    let seg = 150e-9
    set tstep = 20p
  else
    alterparam lo_on = 0
    alterparam hi_on = 1
    reset
    let freq = 5.25e9
    let periods = 105
    let seg = 160e-9
    set tstep = 20p
  end
  let window = periods/freq
  let t0 = seg - 2*window
  let t1 = seg - window
  let t2 = 2*seg - 2*window
  let t3 = 2*seg - window
  let t_end = 2*seg
  set seg = "$&seg"
  set t0 = "$&t0"
  set t1 = "$&t1"
  set t2 = "$&t2"
  set t3 = "$&t3"
  set t_end = "$&t_end"
  tran $tstep $t_end 0 $tstep
  let d30 = -1
  let d30_early = -1
  let d20 = -1
  let d20_early = -1
  meas tran d30 avg v(xdut.det) from=$t1 to=$seg
  meas tran d30_early avg v(xdut.det) from=$t0 to=$t1
  meas tran d20 avg v(xdut.det) from=$t3 to=$t_end
  meas tran d20_early avg v(xdut.det) from=$t2 to=$t3
  let stop = time[length(time)-1]
  let t_end = $t_end
  set failed_{$&band} = 0
  if stop lt t_end - 1e-12
    echo "ERROR: transient of band $&band stopped early"
    set failed_{$&band} = 1
  end
  if (d30 le 0) | (d20 le 0) | (d30_early le 0) | (d20_early le 0)
    echo "ERROR: det average of band $&band failed"
    set failed_{$&band} = 1
  end
  if (abs(d30 - d30_early) gt 1e-3) | (abs(d20 - d20_early) gt 1e-3)
    echo "ERROR: det of band $&band not settled"
    set failed_{$&band} = 1
  end
  let step = (d30 - d20)*1e3
  set step_{$&band} = "$&step"
  set det30_{$&band} = "$&d30"
  set det20_{$&band} = "$&d20"
  let band = band + 1
end

* FIGURES
if $failed_0 = 0
  echo "det_lo30_v = $det30_0"
  echo "det_lo20_v = $det20_0"
  echo "step_lo_mv = $step_0"
end
if $failed_1 = 0
  echo "det_hi30_v = $det30_1"
  echo "det_hi20_v = $det20_1"
  echo "step_hi_mv = $step_1"
end
.endc
.end
