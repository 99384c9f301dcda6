lna_block: LNA with core and bias, loaded by the buffer and the detector
.include $ROOT/circuits/lna.spice
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/detector.spice

vdd vdd 0 {vdd}
ren_lo vdd en_lo 10k
ren_hi vdd en_hi 10k
vlo rfin_lo 0 dc 0 ac 1 portnum 1 z0 50
vhi rfin_hi 0 dc 0 ac 0 portnum 2 z0 50
xdut vdd 0 rfin_lo rfin_hi out en_lo en_hi vbn lna
xbuffer vdd 0 out rfout vbn buffer
rload rfout 0 50
xdetector vdd 0 out det vbn detector
iprobe 0 out dc 0 ac 0

.control
set num_threads=1
save all

* OPERATING POINT
* Device currents come from the source coils, and an effective gm from the 10 MHz ratio of source
* current to gate-source voltage, so that the bench reads an extracted core too,
* whose devices an extraction renumbers.
op
let i_m1_ma = abs(i(l.xdut.xls1.lcoil))*1e3
let i_m2_ma = abs(i(l.xdut.xls2.lcoil))*1e3
let i_m3_ma = i_m1_ma + i_m2_ma
let i_vdd_ma = -i(vdd)*1e3
let vds_m1 = v(xdut.xcore.x) - v(xdut.s_lo)
let vds_m2 = v(xdut.xcore.x) - v(xdut.s_hi)
let vds_m3 = v(out) - v(xdut.xcore.x)
let v_out = v(out)
let v_x = v(xdut.xcore.x)
let v_vg_lo = v(xdut.xcore.vg_lo)
let v_vg_hi = v(xdut.xcore.vg_hi)
let v_vbn = v(vbn)
echo "i_m1_ma = $&i_m1_ma"
echo "i_m2_ma = $&i_m2_ma"
echo "i_m3_ma = $&i_m3_ma"
echo "i_vdd_ma = $&i_vdd_ma"
echo "vds_m1 = $&vds_m1"
echo "vds_m2 = $&vds_m2"
echo "vds_m3 = $&vds_m3"
echo "v_out = $&v_out"
echo "v_x = $&v_x"
echo "v_vg_lo = $&v_vg_lo"
echo "v_vg_hi = $&v_vg_hi"
echo "v_vbn = $&v_vbn"

* EFFECTIVE TRANSCONDUCTANCE
ac lin 1 1e7 1e7
let gm_eff_m1_ms = 1e3*mag(i(l.xdut.xls1.lcoil))/mag(v(xdut.xcore.g1) - v(xdut.s_lo))
echo "gm_eff_m1_ms = $&gm_eff_m1_ms"
alter vlo ac=0
alter vhi ac=1
ac lin 1 1e7 1e7
let gm_eff_m2_ms = 1e3*mag(i(l.xdut.xls2.lcoil))/mag(v(xdut.xcore.g2) - v(xdut.s_hi))
echo "gm_eff_m2_ms = $&gm_eff_m2_ms"
alter vlo ac=1
alter vhi ac=0

* PORT MATCH
sp lin 1 2.14e9 2.14e9
let s = db(s_1_1)
set s11_lo = "$&s"
sp lin 1 5.25e9 5.25e9
let s = db(s_2_2)
set s22_hi = "$&s"
echo "s11_lo_db = $s11_lo"
echo "s22_hi_db = $s22_hi"

* GAIN TO THE LOAD NODE
* Twice the load-node voltage over the source EMF, as S21 into an open probe.
ac lin 1 2.14e9 2.14e9
let g = db(2*v(out))
set g_lo = "$&g"
ac lin 1 5.25e9 5.25e9
let g = db(2*v(out))
set g_lo_at_hi = "$&g"
alter vlo ac=0
alter vhi ac=1
ac lin 1 2.14e9 2.14e9
let g = db(2*v(out))
set g_hi_at_lo = "$&g"
ac lin 1 5.25e9 5.25e9
let g = db(2*v(out))
set g_hi = "$&g"
let rejection = $g_lo - $g_hi_at_lo
echo "gain_lo_db = $g_lo"
echo "gain_hi_db = $g_hi"
echo "gain_lo_at_hi_db = $g_lo_at_hi"
echo "gain_hi_at_lo_db = $g_hi_at_lo"
echo "hi_rejection_db = $&rejection"

* LOAD PEAKS
* A unit current into the load node with both inputs terminated gives the load
* impedance, and each peak's loaded Q is its centre over its -3 dB width.
alter vlo ac=0
alter vhi ac=0
alter iprobe ac=1
ac dec 400 1e9 10e9
let zload = mag(v(out))
meas ac z_lo max zload from=1.5e9 to=3.2e9
meas ac z_hi max zload from=3.8e9 to=7e9
meas ac f_peak_lo max_at zload from=1.5e9 to=3.2e9
meas ac f_peak_hi max_at zload from=3.8e9 to=7e9
let z_lo3 = z_lo/sqrt(2)
let z_hi3 = z_hi/sqrt(2)
meas ac f_lo_below when zload=$&z_lo3 rise=last from=1e9 to=$&f_peak_lo
meas ac f_lo_above when zload=$&z_lo3 fall=1 from=$&f_peak_lo to=$&f_peak_hi
meas ac f_hi_below when zload=$&z_hi3 rise=last from=$&f_peak_lo to=$&f_peak_hi
meas ac f_hi_above when zload=$&z_hi3 fall=1 from=$&f_peak_hi to=10e9
let f_peak_lo_ghz = f_peak_lo/1e9
let f_peak_hi_ghz = f_peak_hi/1e9
let q_load_lo = f_peak_lo/(f_lo_above - f_lo_below)
let q_load_hi = f_peak_hi/(f_hi_above - f_hi_below)
echo "f_peak_lo_ghz = $&f_peak_lo_ghz"
echo "f_peak_hi_ghz = $&f_peak_hi_ghz"
echo "q_load_lo = $&q_load_lo"
echo "q_load_hi = $&q_load_hi"
.endc
.end
