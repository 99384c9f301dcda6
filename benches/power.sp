wadband power: both bands on, latch clocked at 25 MHz
.include $ROOT/circuits/wadband.spice

vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rs_lo rfin_lo 0 50
rs_hi rfin_hi 0 50
rload rfout 0 50
cdec dec 0 10f

ven en_src 0 {vdd}
ren_lo en_src en_lo 50
ren_hi en_src en_hi 50
vclk clk_src 0 pulse(0 {vdd} 10n 50p 50p 19.95n 40n)
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) i(vdd)

* Average over five clock periods after 300 ns of settling.
tran 50p 500n
meas tran supply_charge integ i(vdd) from=300n to=500n
if length(time) lt 100
  echo "ERROR: transient stopped early"
  quit 1
end
let power_mw = -1e3*v(vdd)[0]*supply_charge/200n
echo "total_mw = $&power_mw"
.endc
.end
