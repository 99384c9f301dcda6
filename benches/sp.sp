wadband S-parameters: three ports, both bands on
.include $ROOT/circuits/wadband.spice

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
cdec dec 0 10f

* PORTS
vp1 rfin_lo 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_hi 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout 0 dc 0 ac 1 portnum 3 z0 50

.include $ROOT/benches/static_pins.inc

.control
set num_threads=1
save all

sp lin 1 2.14e9 2.14e9
let s21_lo = db(s_3_1)
let s11_lo = db(s_1_1)
let s_hi_at_lo = db(s_3_2)
set s21_lo = "$&s21_lo"
set s11_lo = "$&s11_lo"
set s_hi_at_lo = "$&s_hi_at_lo"

sp lin 1 5.25e9 5.25e9
let s21_hi = db(s_3_2)
let s11_hi = db(s_2_2)
set s21_hi = "$&s21_hi"
set s11_hi = "$&s11_hi"

* Every S-parameter of a passive-terminated port lies within -200 and +60 dB,
* so a value outside that range means the analysis produced nothing useful.
let figures = vector(5)
let figures[0] = $s21_lo
let figures[1] = $s21_hi
let figures[2] = $s11_lo
let figures[3] = $s11_hi
let figures[4] = $s_hi_at_lo
if (vecmin(figures) lt -200) | (vecmax(figures) gt 60)
  echo "ERROR: S-parameters out of range: $&figures"
  quit 1
end
let rejection = $s21_lo - $s_hi_at_lo
echo "s21_lo_db = $s21_lo"
echo "s21_hi_db = $s21_hi"
echo "s11_lo_db = $s11_lo"
echo "s11_hi_db = $s11_hi"
echo "hi_rejection_db = $&rejection"
.endc
.end
