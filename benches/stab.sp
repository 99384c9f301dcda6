wadband stability: mu factor of each input to RFOUT, 0.1 to 20 GHz, VDD through a 1 nH lead
.include $ROOT/circuits/wadband.spice

* SUPPLY LEAD AND MACRO
vdd vsup 0 {vdd}
rlead vsup lead 0.1
llead lead vdd 1n
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
cdec dec 0 10f

* PORTS
vp1 rfin_lo 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfin_hi 0 dc 0 ac 1 portnum 2 z0 50
vp3 rfout 0 dc 0 ac 1 portnum 3 z0 50

.include $ROOT/benches/static_pins.inc

.control
set num_threads=1

* LEAD CASES
* The lead's series resistance damps the supply loop, so the least of the
* two values is the harder case. Both are judged.
let lead_ohm = vector(2)
let lead_ohm[0] = 0.1
let lead_ohm[1] = 0.2
let case_mu = vector(2)
let case_mu_above = vector(2)
let case_f = vector(2)
let k = 0
while k lt 2
  let r = lead_ohm[k]
  alter rlead = $&r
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

  let mu_both = mu_lo
  let mu_both = mu_lo*(mu_lo le mu_hi) + mu_hi*(mu_hi lt mu_lo)
  let low = real(frequency) lt 1e9
  let case_mu[k] = vecmin(mu_both)
  let case_mu_above[k] = vecmin(mu_both + 1e3*low)
  let case_f[k] = vecmax((mu_both le case_mu[k])*real(frequency))/1e9
  let k = k + 1
end

* FIGURES
let v = case_mu[0]
echo "mu_min_lead_0p1 = $&v"
let v = case_f[0]
echo "mu_min_at_ghz_lead_0p1 = $&v"
let v = case_mu_above[0]
echo "mu_above_1g_lead_0p1 = $&v"
let v = case_mu[1]
echo "mu_min_lead_0p2 = $&v"
let v = case_f[1]
echo "mu_min_at_ghz_lead_0p2 = $&v"
let v = case_mu_above[1]
echo "mu_above_1g_lead_0p2 = $&v"
let mu_min = vecmin(case_mu)
let mu_min_above_1g = vecmin(case_mu_above)
echo "mu_min = $&mu_min"
echo "mu_min_above_1g = $&mu_min_above_1g"
.endc
.end
