wadband buffer and detector bring-up
.include $ROOT/circuits/buffer.spice
.include $ROOT/circuits/detector.spice

.param flo=2.14e9 fhi=5.25e9
.param alo=0.0501 ahi=0.1585      ; node amplitudes for -30 and -20 dBm with 14 dB ahead
.param elo=0.1 ehi=0.1            ; source EMF per volt of node amplitude, set from the AC run
.param tseg=250n

* SUPPLIES
vbuf vddb 0 {vdd}
vdet vddd 0 {vdd}
vref vddr 0 {vdd}

* VBN STAND-IN
iref vddr vbn 50u
xmref vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvbn vbn 0 10p

* RF SOURCE
* The envelope holds -20 dBm, then -30 dBm, then off for one segment each, first at
* 2.14 GHz and then at 5.25 GHz.
venv env 0 pwl(0 0 1n 1 {tseg} 1 {tseg+1n} {alo/ahi} {2*tseg} {alo/ahi} {2*tseg+1n} 0)
venh envh 0 pwl(0 0 {3*tseg} 0 {3*tseg+1n} 1 {4*tseg} 1 {4*tseg+1n} {alo/ahi} {5*tseg} {alo/ahi} {5*tseg+1n} 0)
brf emf 0 v = {ahi*elo}*v(env)*sin(2*pi*flo*time) + {ahi*ehi}*v(envh)*sin(2*pi*fhi*(time-3*tseg))
vac emfa emf dc 0 ac 1
rsrc emfa feed 50
cfeed feed node 100p
lfeed vddb node 1u
rterm term 0 50
cterm node term 100p
vsense node in 0

* DUT
xdut vddb 0 in rfout vbn buffer
xdet vddd 0 in det vbn detector
rload rfout 0 50

.options method=gear reltol=1e-4
.save v(in) v(rfout) v(det) i(vbuf) i(vdet) i(vsense)

.control
set num_threads=1
set errors = 0

* OPERATING POINT
op
let ibuf_ma = -i(vbuf)*1e3
let idet_ua = -i(vdet)*1e6
let det_idle = v(det)
echo "buffer_ma = $&ibuf_ma"
echo "detector_ua = $&idet_ua"
set idle = "$&det_idle"
echo "det_idle_v = $idle"

* GAIN AND INPUT CAPACITANCE
* Figures are kept in variables because each ac run opens a new plot.
ac lin 1 2.14e9 2.14e9
let gain = db(v(rfout)/v(in))
let cin = imag(i(vsense)/v(in))/(2*pi*2.14e9)*1e15
let drive = 1/mag(v(in))
set gain_lo = "$&gain"
set cin_lo = "$&cin"
set drive_lo = "$&drive"
ac lin 1 5.25e9 5.25e9
let gain = db(v(rfout)/v(in))
let cin = imag(i(vsense)/v(in))/(2*pi*5.25e9)*1e15
let drive = 1/mag(v(in))
set gain_hi = "$&gain"
set cin_hi = "$&cin"
set drive_hi = "$&drive"
echo "gain_lo_db = $gain_lo"
echo "gain_hi_db = $gain_hi"
echo "cin_lo_ff = $cin_lo"
echo "cin_hi_ff = $cin_hi"
alterparam elo = $drive_lo
alterparam ehi = $drive_hi
reset

* DETECTOR STEPS
tran 5p 1500n 0 10p
let period_lo = 1/2.14e9
let period_hi = 1/5.25e9
let t20lo = 250e-9 - 20*period_lo
let t30lo = 500e-9 - 20*period_lo
let t20hi = 1000e-9 - 50*period_hi
let t30hi = 1250e-9 - 50*period_hi
meas tran d20lo avg v(det) from=$&t20lo to=250n
meas tran d30lo avg v(det) from=$&t30lo to=500n
meas tran d20hi avg v(det) from=$&t20hi to=1000n
meas tran d30hi avg v(det) from=$&t30hi to=1250n
meas tran ain20lo pp v(in) from=$&t20lo to=250n
meas tran ain20hi pp v(in) from=$&t20hi to=1000n
let on_lo = d20lo + 1e-3
let on_hi = d20hi + 1e-3
let off_level = $idle - 1e-3
meas tran ton_lo when v(det)=$&on_lo cross=last from=0 to=250n
meas tran toff_lo when v(det)=$&off_level cross=last from=500n to=750n
meas tran ton_hi when v(det)=$&on_hi cross=last from=750n to=1000n
meas tran toff_hi when v(det)=$&off_level cross=last from=1250n to=1500n
let step_lo = (d30lo - d20lo)*1e3
let step_hi = (d30hi - d20hi)*1e3
let node_lo = ain20lo/2*1e3
let node_hi = ain20hi/2*1e3
let settle_on_lo = ton_lo*1e9
let settle_off_lo = (toff_lo - 500e-9)*1e9
let settle_on_hi = (ton_hi - 750e-9)*1e9
let settle_off_hi = (toff_hi - 1250e-9)*1e9
echo "node_lo_mv = $&node_lo"
echo "node_hi_mv = $&node_hi"
echo "step_lo_mv = $&step_lo"
echo "step_hi_mv = $&step_hi"
echo "settle_on_lo_ns = $&settle_on_lo"
echo "settle_off_lo_ns = $&settle_off_lo"
echo "settle_on_hi_ns = $&settle_on_hi"
echo "settle_off_hi_ns = $&settle_off_hi"
.endc
.end
