wadband start-up: supply ramp from zero, enables tied to the supply
.include $ROOT/circuits/wadband.spice

* SUPPLY AND MACRO
vsup sup_src 0 pwl(0 0 1u {vdd})
rsup sup_src vdd 1
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rs_lo rfin_lo 0 50
rs_hi rfin_hi 0 50
rload rfout 0 50
cdec dec 0 10f

* ENABLES, CLOCK AND THRESHOLD
ren_lo vdd en_lo 10k
ren_hi vdd en_hi 10k
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(sup_src) l.xdut.xlna.xl1.lcoil#branch
tran 2n 4u 0 5n uic
if length(time) lt 100
  echo "ERROR: transient stopped early"
  quit 1
end
* The core current is the load coil L1's (M1 plus M2), and the threshold is
* half of the current that this run settles to.
let i_core = -l.xdut.xlna.xl1.lcoil#branch
let i_final = i_core[length(i_core)-1]
let i_half = 0.5*i_final
let v_final = v(sup_src)[length(time)-1]
let v90 = 0.9*v_final
let i_final_ma = i_final*1e3
echo "i_core_final_ma = $&i_final_ma"
if i_final lt 1e-3
  echo "ERROR: the core never started, it settles to $&i_final_ma mA"
  quit 1
end

* Start-up time counts from 90 percent of the supply, and is zero when the
* core already draws half its current at that instant.
let t90 = -1
let t_on = -1
let i_at_t90 = -1
meas tran t90 when v(vdd)=v90 rise=1
if t90 lt 0
  echo "ERROR: supply never reached 90 percent"
  quit 1
end
meas tran i_at_t90 find i_core at=t90
if i_at_t90 lt -0.5
  echo "ERROR: core current at 90 percent of the supply not found"
  quit 1
end
if i_at_t90 ge i_half
  let time_us = 0
else
  * The first sample at or past half current after t90 is searched for, and the
  * crossing is interpolated in the step before it. A when measure with td=t90
  * found nothing at ss_cold_bcs, where the crossing lies in the step holding t90.
  let n = length(time)
  let k = 1
  while k lt n
    if (time[k] ge t90) & (i_core[k] ge i_half)
      let t_on = time[k-1] + (i_half - i_core[k-1])*(time[k] - time[k-1])/(i_core[k] - i_core[k-1])
      if t_on lt t90
        let t_on = t90
      end
      break
    end
    let k = k + 1
  end
  if t_on lt t90
    echo "ERROR: core current never reached half its final value"
    quit 1
  end
  let time_us = (t_on - t90)*1e6
end
echo "time_us = $&time_us"
.endc
.end
