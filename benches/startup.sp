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
* Core current at the typical operating point (load coil L1, M1 plus M2).
let i_core_typ = 7.8e-3
let i_core = -l.xdut.xlna.xl1.lcoil#branch
let i_half = 0.5*i_core_typ
let v_final = v(sup_src)[length(time)-1]
let v90 = 0.9*v_final

* Start-up time counts from 90 percent of the supply, and is zero when the
* core already draws half its current at that instant.
let t90 = -1
let t_on = -1
let i_at_t90 = -1
meas tran t90 when v(vdd)=v90 rise=1
meas tran i_at_t90 find i_core at=t90
let i_final_ma = i_core[length(i_core)-1]*1e3
echo "i_core_final_ma = $&i_final_ma"
if t90 lt 0
  echo "ERROR: supply never reached 90 percent"
  quit 1
end
if i_at_t90 ge i_half
  let time_us = 0
else
  meas tran t_on when i_core=i_half rise=1 td=t90
  if t_on lt t90
    echo "ERROR: core current never reached half its typical value"
    quit 1
  end
  let time_us = (t_on - t90)*1e6
end
echo "time_us = $&time_us"
.endc
.end
