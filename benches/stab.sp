wadband stability: mu factor of each input to RFOUT, 0.1 to 20 GHz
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
sp dec 100 1e8 20e9
if length(frequency) lt 200
  echo "ERROR: S-parameter sweep incomplete"
  quit 1
end

* LOW-BAND PATH, PORTS 1 AND 3
* mu = (1 - |S11|^2) / (|S33 - D conj(S11)| + |S13 S31|), D = S11 S33 - S13 S31
let d_re = real(s_1_1*s_3_3 - s_1_3*s_3_1)
let d_im = imag(s_1_1*s_3_3 - s_1_3*s_3_1)
let x_re = real(s_3_3) - (d_re*real(s_1_1) + d_im*imag(s_1_1))
let x_im = imag(s_3_3) - (d_im*real(s_1_1) - d_re*imag(s_1_1))
let mu_lo = (1 - mag(s_1_1)^2)/(sqrt(x_re^2 + x_im^2) + mag(s_1_3*s_3_1))

* HIGH-BAND PATH, PORTS 2 AND 3
let d_re = real(s_2_2*s_3_3 - s_2_3*s_3_2)
let d_im = imag(s_2_2*s_3_3 - s_2_3*s_3_2)
let x_re = real(s_3_3) - (d_re*real(s_2_2) + d_im*imag(s_2_2))
let x_im = imag(s_3_3) - (d_im*real(s_2_2) - d_re*imag(s_2_2))
let mu_hi = (1 - mag(s_2_2)^2)/(sqrt(x_re^2 + x_im^2) + mag(s_2_3*s_3_2))

let mu_lo_min = vecmin(mu_lo)
let mu_hi_min = vecmin(mu_hi)
let f_lo_min_ghz = vecmax((mu_lo le mu_lo_min)*real(frequency))/1e9
let f_hi_min_ghz = vecmax((mu_hi le mu_hi_min)*real(frequency))/1e9
let above = real(frequency) lt 1e9
let mu_lo_above_1ghz = vecmin(mu_lo + 1e3*above)
let mu_hi_above_1ghz = vecmin(mu_hi + 1e3*above)
let mu_min = mu_lo_min
if mu_hi_min lt mu_lo_min
  let mu_min = mu_hi_min
end
echo "mu_lo_min = $&mu_lo_min"
echo "mu_lo_min_at_ghz = $&f_lo_min_ghz"
echo "mu_hi_min = $&mu_hi_min"
echo "mu_hi_min_at_ghz = $&f_hi_min_ghz"
echo "mu_lo_above_1ghz = $&mu_lo_above_1ghz"
echo "mu_hi_above_1ghz = $&mu_hi_above_1ghz"
echo "mu_min = $&mu_min"
.endc
.end
