wadband port matches: output match, and each input with its band disabled
.include $ROOT/circuits/wadband.spice

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
cdec dec 0 10f

* PORTS
vp1 rfin_lo 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_hi 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout 0 dc 0 ac 1 portnum 3 z0 50

* ENABLES, CLOCK AND THRESHOLD
ven_lo en_lo_src 0 dc {vdd}
ven_hi en_hi_src 0 dc {vdd}
ren_lo en_lo_src en_lo 1k
ren_hi en_hi_src en_hi 1k
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.csparam supply = {vdd}

.control
set num_threads=1

* BOTH BANDS ON
sp lin 1 2.14e9 2.14e9
let s33 = db(s_3_3)
set s33_lo = "$&s33"
sp lin 1 5.25e9 5.25e9
let s33 = db(s_3_3)
set s33_hi = "$&s33"

* HIGH BAND OFF
alter ven_hi dc = 0
sp lin 1 5.25e9 5.25e9
let s22 = db(s_2_2)
set s11_hi_off = "$&s22"

* LOW BAND OFF
alter ven_hi dc = $&supply
alter ven_lo dc = 0
sp lin 1 2.14e9 2.14e9
let s11 = db(s_1_1)
set s11_lo_off = "$&s11"

echo "s33_lo_db = $s33_lo"
echo "s33_hi_db = $s33_hi"
echo "s11_hi_disabled_db = $s11_hi_off"
echo "s11_lo_disabled_db = $s11_lo_off"
.endc
.end
