latch offset and decision memory at the detector's idle level
.include $ROOT/circuits/latch.spice

.param common = 0.6
.csparam common = {common}
.csparam supply = {vdd}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rclock clock_source clk 50

* INPUTS
* VTH holds the common level. det is rewritten before each run: the compare at
* 10 ns is forced 100 mV to one side and the one at 50 ns is the trial. DEC
* returns to zero when CLK falls, so each decision is read 15 ns after its edge.
vvth vth_source 0 dc {common}
rvth vth_source vth 50
cvth vth 0 3p
vdet det_source 0 pwl(0 {common} 1 {common})
rdet det_source det 50
cdet det 0 3p

xdut vdd 0 det vth clk dec latch
cdec dec 0 10f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(dec)

setplot const
let flips = vector(2)
let side = 0
let k = 0
let low = 0
let high = 0
let trial = 0
let forced = 0
let level = 0

* BISECTION
* DEC is high when det is below the switching point. On side 0 the compare
* before each trial decides low and on side 1 it decides high, so the two
* switching points differ by whatever the latch remembers of that decision.
while side lt 2
  let forced = common + 0.1*(1 - 2*side)
  let low = common - 0.04
  let high = common + 0.04
  let k = 0
  while k lt 12
    let trial = (low + high)/2
    alter @vdet[pwl] = [ 0 $&forced 31n $&forced 31.5n $&trial 1 $&trial ]
    tran 50p 90n
    let level = -1
    meas tran level find v(dec) at=65n
    let check = -1
    meas tran check find v(dec) at=25n
    if (level lt -0.5) | (check lt -0.5)
      echo "ERROR: decision read failed in run $&k of side $&side"
      quit 1
    end
    if (check gt supply/2) ne side
      echo "ERROR: forced compare of side $&side went the wrong way"
      quit 1
    end
    if level gt supply/2
      let low = trial
    else
      let high = trial
    end
    let k = k + 1
  end
  if (low lt common - 0.0399) | (high gt common + 0.0399)
    echo "ERROR: no switching point within 40 mV of VTH on side $&side"
    quit 1
  end
  let flips[side] = (low + high)/2
  let side = side + 1
end

* FIGURES
let offset_mv = 1000*((flips[0] + flips[1])/2 - common)
let memory_mv = 1000*abs(flips[0] - flips[1])
echo "offset_mv = $&offset_mv"
echo "memory_mv = $&memory_mv"
.endc
.end
