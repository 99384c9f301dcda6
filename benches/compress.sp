wadband compression at -22 dBm, one band at a time, both bands on
.include $ROOT/circuits/wadband.spice

.param amp = 0.01589   $ source EMF for -32 dBm, scaled by level
.param level = 1
.param lo_on = 1 hi_on = 0

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* RF SOURCES
* Each tone is compared with itself 10 dB lower, and -32 dBm is taken as linear.
vlo src_lo 0 sin(0 {amp*level*lo_on} 2.14e9 0)
rs_lo src_lo rfin_lo 50
vhi src_hi 0 sin(0 {amp*level*hi_on} 5.25e9 0)
rs_hi src_hi rfin_hi 50

* ENABLES, CLOCK AND THRESHOLD
ven en_src 0 dc {vdd}
ren_lo en_src en_lo 1k
ren_hi en_src en_hi 1k
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.control
set num_threads=1
save v(rfout)

* LOW BAND
* The 50 ns window from 20 ns holds exactly 107 periods at 2.14 GHz.
let k = 0
while k lt 2
  if k eq 0
    alterparam level = 1
  else
    alterparam level = 3.1623
  end
  reset
  tran 5p 70n
  if length(time) lt 1000
    echo "ERROR: low-band transient stopped early"
    quit 1
  end
  let c = v(rfout)*cos(2*pi*2.14e9*time)
  let s = v(rfout)*sin(2*pi*2.14e9*time)
  meas tran ic integ c from=20n to=70n
  meas tran is integ s from=20n to=70n
  let amp_out = 2*sqrt(ic^2 + is^2)/50n
  if k eq 0
    set lo_small = "$&amp_out"
  else
    set lo_large = "$&amp_out"
  end
  let k = k + 1
end

* HIGH BAND
* The 40 ns window from 30 ns holds exactly 210 periods at 5.25 GHz.
alterparam lo_on = 0
alterparam hi_on = 1
let k = 0
while k lt 2
  if k eq 0
    alterparam level = 1
  else
    alterparam level = 3.1623
  end
  reset
  tran 5p 70n
  if length(time) lt 1000
    echo "ERROR: high-band transient stopped early"
    quit 1
  end
  let c = v(rfout)*cos(2*pi*5.25e9*time)
  let s = v(rfout)*sin(2*pi*5.25e9*time)
  meas tran ic integ c from=30n to=70n
  meas tran is integ s from=30n to=70n
  let amp_out = 2*sqrt(ic^2 + is^2)/40n
  if k eq 0
    set hi_small = "$&amp_out"
  else
    set hi_large = "$&amp_out"
  end
  let k = k + 1
end

* FIGURES
let lo_small = $lo_small
let lo_large = $lo_large
let hi_small = $hi_small
let hi_large = $hi_large
if (lo_small le 0) | (hi_small le 0)
  echo "ERROR: no output tone found"
  quit 1
end
let gain_lo = 20*log10(lo_small/(0.01589/2))
let gain_hi = 20*log10(hi_small/(0.01589/2))
let compress_lo = 20*log10(3.1623*lo_small/lo_large)
let compress_hi = 20*log10(3.1623*hi_small/hi_large)
echo "gain_lo_db = $&gain_lo"
echo "gain_hi_db = $&gain_hi"
echo "compress_lo_db = $&compress_lo"
echo "compress_hi_db = $&compress_hi"
.endc
.end
