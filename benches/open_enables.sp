wadband open enables: band currents with EN_LO, EN_HI or both left open, and standby
.include $ROOT/circuits/wadband.spice

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rs_lo rfin_lo 0 50
rs_hi rfin_hi 0 50
rload rfout 0 50
cdec dec 0 10f

* ENABLES, CLOCK AND THRESHOLD
* An open pin is a 1 Tohm tie, which leaves the weak pull-down in charge. CLK is
* held low, as the sequencer holds latch_clk outside a test and the threshold search.
ven en_src 0 dc {vdd}
ren_lo en_src en_lo 50
ren_hi en_src en_hi 50
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vdd) l.xdut.xlna.xls1.lcoil#branch l.xdut.xlna.xls2.lcoil#branch

* CASES
* Currents come from the end of a 2 us transient, because a failed operating
* point would silently become a transient one.
let i_m1 = vector(5)
let i_m2 = vector(5)
let i_sup = vector(5)
let k = 0
while k lt 5
  if k eq 1
    alter ren_hi = 1e12
  end
  if k eq 2
    alter ren_hi = 50
    alter ren_lo = 1e12
  end
  if k eq 3
    alter ren_hi = 1e12
  end
  if k eq 4
    alter ven dc = 0
    alter ren_lo = 50
    alter ren_hi = 50
  end
  tran 5n 2u
  if length(time) lt 100
    echo "ERROR: transient stopped early in case $&k"
    quit 1
  end
  let last = length(time) - 1
  let i_m1[k] = abs(l.xdut.xlna.xls1.lcoil#branch[last])
  let i_m2[k] = abs(l.xdut.xlna.xls2.lcoil#branch[last])
  let i_sup[k] = -i(vdd)[last]
  destroy all
  let k = k + 1
end

if (i_m1[0] lt 1e-3) | (i_m2[0] lt 1e-3)
  echo "ERROR: a band is off with both enables driven high"
  quit 1
end

* FIGURES
let m1_ma = i_m1*1e3
let m2_ma = i_m2*1e3
let supply_ma = i_sup*1e3
let m2_ratio_hi_open = i_m2[1]/i_m2[0]
let m1_ratio_hi_open = i_m1[1]/i_m1[0]
let m1_ratio_lo_open = i_m1[2]/i_m1[0]
let m2_ratio_lo_open = i_m2[2]/i_m2[0]
let m1_ratio_both_open = i_m1[3]/i_m1[0]
let m2_ratio_both_open = i_m2[3]/i_m2[0]
let v = supply_ma[0]
echo "supply_driven_ma = $&v"
let v = supply_ma[1]
echo "supply_hi_open_ma = $&v"
let v = supply_ma[2]
echo "supply_lo_open_ma = $&v"
let v = supply_ma[3]
echo "supply_both_open_ma = $&v"
let v = 1e6*i_sup[3]
echo "supply_both_open_ua = $&v"
let v = 1e6*i_sup[4]
echo "standby_ua = $&v"
echo "m2_ratio_hi_open = $&m2_ratio_hi_open"
echo "m1_ratio_hi_open = $&m1_ratio_hi_open"
echo "m1_ratio_lo_open = $&m1_ratio_lo_open"
echo "m2_ratio_lo_open = $&m2_ratio_lo_open"
echo "m1_ratio_both_open = $&m1_ratio_both_open"
echo "m2_ratio_both_open = $&m2_ratio_both_open"
.endc
.end
