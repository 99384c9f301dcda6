latch block testbench
.include $ROOT/circuits/latch.spice

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)
rclock clock_source clk 50

* INPUTS
* The half difference is stacked on the common mode with opposite signs, so det = cm - h and vth = cm + h.
* Inputs move 2 ns after each falling CLK edge, one compare each, the first a dummy.
vcommon cm 0 pwl(0n 0.45 282n 0.45 283n 0.6 522n 0.6 523n 0.85)
vhalf_det cm det_source pwl(0n -10m 42n -10m 43n 10m 82n 10m 83n -10m 122n -10m 123n 2.5m 162n 2.5m 163n -2.5m
+ 202n -2.5m 203n 1m 242n 1m 243n -1m 282n -1m 283n 10m 322n 10m 323n -10m 362n -10m 363n 2.5m 402n 2.5m 403n -2.5m
+ 442n -2.5m 443n 1m 482n 1m 483n -1m 522n -1m 523n 10m 562n 10m 563n -10m 602n -10m 603n 2.5m 642n 2.5m 643n -2.5m
+ 682n -2.5m 683n 1m 722n 1m 723n -1m)
vhalf_vth vth_source cm pwl(0n -10m 42n -10m 43n 10m 82n 10m 83n -10m 122n -10m 123n 2.5m 162n 2.5m 163n -2.5m
+ 202n -2.5m 203n 1m 242n 1m 243n -1m 282n -1m 283n 10m 322n 10m 323n -10m 362n -10m 363n 2.5m 402n 2.5m 403n -2.5m
+ 442n -2.5m 443n 1m 482n 1m 483n -1m 522n -1m 523n 10m 562n 10m 563n -10m 602n -10m 603n 2.5m 642n 2.5m 643n -2.5m
+ 682n -2.5m 683n 1m 722n 1m 723n -1m)
rdet det_source det 50
cdet det 0 3p
rvth vth_source vth 50
cvth vth 0 3p

xdut vdd 0 det vth clk dec latch
cdec dec 0 10f

* KICKBACK COPIES
* Two more latches see det as 2 pF behind 1 Mohm, at each end of the common-mode range,
* so each compare's charge shows as a step on that node.
vsupply_kick vdd_kick 0 {vdd}
rclock_kick clock_source clk_kick 50
vkick_det_low kick_det_low_source 0 0.45
rkick_det_low kick_det_low_source kdet_low 1meg
ckick_det_low kdet_low 0 2p
vkick_vth_low kick_vth_low_source 0 0.46
rkick_vth_low kick_vth_low_source kvth_low 50
ckick_vth_low kvth_low 0 3p
xkick_low vdd_kick 0 kdet_low kvth_low clk_kick kdec_low latch
ckick_dec_low kdec_low 0 10f
vkick_det_high kick_det_high_source 0 0.85
rkick_det_high kick_det_high_source kdet_high 1meg
ckick_det_high kdet_high 0 2p
vkick_vth_high kick_vth_high_source 0 0.86
rkick_vth_high kick_vth_high_source kvth_high 50
ckick_vth_high kvth_high 0 3p
xkick_high vdd_kick 0 kdet_high kvth_high clk_kick kdec_high latch
ckick_dec_high kdec_high 0 10f

.options method=gear reltol=1e-4
.csparam supply={vdd}

.control
set num_threads=1
save v(clk) v(dec) v(kdet_low) v(kdet_high) i(vsupply)
tran 100p 790n

* DECISIONS AND DELAY
* The signs alternate, so DEC must rise after every odd compare and stay low through
* every even one. DEC returns to zero while CLK is low, so it must also be low just
* before each edge.
let half = supply/2
let errors = 0
let failed = 0
let delay_worst = 0
let delays = 0
let k = 1
while k lt 19
  let edge = 20n + 40n*k
  let sample_time = edge + 15n
  let start_time = edge - 5n
  let clear_time = edge - 1n
  let level = -1
  let cleared = -1
  let highest = -1
  meas tran level find v(dec) at=$&sample_time
  meas tran cleared find v(dec) at=$&clear_time
  meas tran highest max v(dec) from=$&edge to=$&sample_time
  if (level lt -0.5) | (cleared lt -0.5) | (highest lt -0.5)
    let failed = failed + 1
  else
    let expected = k - 2*floor(k/2)
    let got = level gt half
    if (expected ne got) | (cleared gt half)
      let errors = errors + 1
    end
    if (expected eq 0) & (highest gt half)
      let errors = errors + 1
    end
    if (expected eq 1) & (got eq 1)
      let delay = -1
      meas tran delay trig v(clk) val=$&half rise=1 td=$&start_time targ v(dec) val=$&half rise=1 td=$&start_time
      if delay lt 0
        let failed = failed + 1
      else
        let delays = delays + 1
        if delay gt delay_worst
          let delay_worst = delay
        end
      end
    end
  end
  let k = k + 1
end

* SUPPLY CURRENT
let current = 1
meas tran current avg i(vsupply) from=60n to=780n

* KICKBACK
* The peak and the step are taken at the sixth compare, after both nodes have settled.
let kick_peak = 0
let kick_step = 0
let kick_failed = 0
foreach node kdet_low kdet_high
  let before = -1
  let after = -1
  let lowest = -1
  let highest = -1
  meas tran before find v($node) at=219n
  meas tran after find v($node) at=238n
  meas tran lowest min v($node) from=220n to=238n
  meas tran highest max v($node) from=220n to=238n
  if before lt 0 or after lt 0 or lowest lt 0 or highest lt 0
    let kick_failed = 1
  else
    if before - lowest gt kick_peak
      let kick_peak = before - lowest
    end
    if highest - before gt kick_peak
      let kick_peak = highest - before
    end
    if abs(before - after) gt kick_step
      let kick_step = abs(before - after)
    end
  end
end

if failed gt 0
  echo "error: $&failed decision or delay measures found nothing"
else
  echo "errors = $&errors"
  if delays gt 0
    let delay_ns = delay_worst*1e9
    echo "delay_ns = $&delay_ns"
  else
    echo "no compare decided high, so no delay was measured"
  end
end
if current gt 0
  echo "error: supply current measure found nothing"
else
  let supply_ua = -current*1e6
  echo "supply_ua = $&supply_ua"
end
if kick_failed gt 0
  echo "error: kickback measures found nothing"
else
  let kickback_mv = kick_peak*1e3
  let kickback_fc = kick_step*2p*1e15
  echo "kickback_mv = $&kickback_mv"
  echo "kickback_fc = $&kickback_fc"
end
.endc
.end
