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

.include $ROOT/benches/static_pins.inc

.control
set num_threads=1
save v(rfout)

* TONES
* Band 0 is 2.14 GHz with a 50 ns window from 20 ns (107 periods), band 1 is
* 5.25 GHz with a 40 ns window from 30 ns (210 periods). Each band runs at
* -32 dBm and then at -22 dBm.
let band = 0
while band lt 2
  if band eq 0
    let freq = 2.14e9
    let t_from = 20n
  else
    alterparam lo_on = 0
    alterparam hi_on = 1
    let freq = 5.25e9
    let t_from = 30n
  end
  set freq = "$&freq"
  set t_from = "$&t_from"
  let k = 0
  while k lt 2
    if k eq 0
      alterparam level = 1
    else
      alterparam level = 3.1623
    end
    reset
    tran 5p 70n
    if time[length(time) - 1] lt 70n - 1p
      echo "ERROR: transient of band $&band stopped early"
      quit 1
    end

    * A failed meas keeps the previous run's integral, so both start from a value
    * that no tone gives.
    let ic = 1e3
    let is = 1e3
    let c = v(rfout)*cos(2*pi*$freq*time)
    let s = v(rfout)*sin(2*pi*$freq*time)
    meas tran ic integ c from=$t_from to=70n
    meas tran is integ s from=$t_from to=70n
    if (ic eq 1e3) | (is eq 1e3)
      echo "ERROR: tone integral of band $&band failed"
      quit 1
    end
    let amp_out = 2*sqrt(ic^2 + is^2)/(70n - $t_from)
    set amp_{$&band}_{$&k} = "$&amp_out"
    let k = k + 1
  end
  let band = band + 1
end

* FIGURES
let lo_small = $amp_0_0
let lo_large = $amp_0_1
let hi_small = $amp_1_0
let hi_large = $amp_1_1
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
