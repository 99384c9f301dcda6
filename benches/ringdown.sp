wadband ring-down: 0.2 pC kick into RFOUT with VDD through a 1 nH lead, both bands on
.include $ROOT/circuits/wadband.spice

* SUPPLY LEAD AND MACRO
vdd vsup 0 {vdd}
rlead vsup lead 0.1
llead lead vdd 1n
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rs_lo rfin_lo 0 50
rs_hi rfin_hi 0 50
rload rfout 0 50
cdec dec 0 10f

* KICK
* 2 mA for 100 ps with 20 ps edges, 0.2 pC, into the 50 ohm output port.
ikick 0 rfout pulse(0 2m 10n 20p 20p 80p 1)

.include $ROOT/benches/static_pins.inc

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(rfout) i(vdd)
tran 5p 45n 0 5p
if length(time) lt 1000
  echo "ERROR: transient stopped early"
  quit 1
end

* FIGURES
* The first swing is taken from 0.2 to 5 ns after the kick, the late one from
* 20 to 30 ns after it.
let first_max = -1
let first_min = 1
let late_max = -1
let late_min = 1
meas tran first_max max v(rfout) from=10.2n to=15n
meas tran first_min min v(rfout) from=10.2n to=15n
meas tran late_max max v(rfout) from=30n to=40n
meas tran late_min min v(rfout) from=30n to=40n
let first_pp = first_max - first_min
let late_pp = late_max - late_min
if (first_pp le 0) | (late_pp lt 0)
  echo "ERROR: ring-down swing not measured"
  quit 1
end
let first_pp_mv = 1e3*first_pp
let ring_pp_mv = 1e3*late_pp
let ring_ratio = late_pp/first_pp
let i_supply_ma = -1e3*i(vdd)[length(time)-1]
echo "i_supply_ma = $&i_supply_ma"
echo "first_pp_mv = $&first_pp_mv"
echo "ring_pp_mv = $&ring_pp_mv"
echo "ring_ratio = $&ring_ratio"
.endc
.end
