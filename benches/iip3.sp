wadband IIP3 at 2.14 GHz: two tones at -30 dBm into RFIN_LO, both bands on
.include $ROOT/circuits/wadband.spice

* Tones at 2.13 and 2.15 GHz repeat every 100 ns, and the products at 2.11 and
* 2.17 GHz fall on the same 10 MHz grid.
.param amp = 0.02   $ source EMF for -30 dBm available into 50 ohm

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
rload rfout 0 50
cdec dec 0 10f

* RF SOURCES
vtone1 src_lo tone 0 sin(0 {amp} 2.13e9 0)
vtone2 tone 0 sin(0 {amp} 2.15e9 0)
rs_lo src_lo rfin_lo 50
rs_hi rfin_hi 0 50

.include $ROOT/benches/static_pins.inc

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(rfout)

* Settle for 20 ns, then take one whole 100 ns period of both tones.
tran 2p 120n 20n 4p
if length(time) lt 1000
  echo "ERROR: transient stopped early"
  quit 1
end
linearize v(rfout)
let n = length(time) - 1
let t = time[0,n-1]
let y = v(rfout)[0,n-1]
let p_in_dbm = -30

* DFT at each frequency, output power into 50 ohm in dBm
let f = vector(4)
let f[0] = 2.13e9
let f[1] = 2.15e9
let f[2] = 2.11e9
let f[3] = 2.17e9
let p = vector(4)
let k = 0
while k lt 4
  let c = 2*mean(y*cos(2*pi*f[k]*t))
  let s = 2*mean(y*sin(2*pi*f[k]*t))
  let p[k] = 10*log10((c^2 + s^2)/(2*50)/1e-3)
  let k = k + 1
end
let p_fund = (p[0] + p[1])/2
let p_im3 = (p[2] + p[3])/2
echo "p_fund_dbm = $&p_fund"
let p_im3_low = p[2]
let p_im3_high = p[3]
echo "p_im3_low_dbm = $&p_im3_low"
echo "p_im3_high_dbm = $&p_im3_high"
if p_fund - p_im3 lt 6
  echo "ERROR: third-order products within 6 dB of the tones, no valid intercept"
  quit 1
end
let iip3_dbm = p_in_dbm + (p_fund - p_im3)/2
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
