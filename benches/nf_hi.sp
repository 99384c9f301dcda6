wadband NF at 5.25 GHz from .noise, both bands on
.include $ROOT/circuits/wadband.spice

* SUPPLY AND MACRO
vdd vdd 0 {vdd}
xdut vdd 0 rfin_lo rfin_hi rfout en_lo en_hi vth clk dec wadband
cdec dec 0 10f

* TERMINATIONS
* Both sources must sit at 290 K. ngspice 45 puts a resistor with instance
* temperature T at T + 27 C in .noise at any circuit temperature (temp=16.85 gave
* 317 K), so temp=-10.15 is given, and rcal checks the result in every run.
* The output load is kept silent because its noise belongs to the next stage.
rs_lo rfin_lo 0 50 temp=-10.15
vsig_hi src_hi 0 dc 0 ac 1
rs_hi src_hi rfin_hi 50 temp=-10.15
rload rfout 0 50 noisy=0
vcal cal_src 0 dc 0 ac 1
rcal cal_src cal 50 temp=-10.15
rcal_load cal 0 1e9 noisy=0

.include $ROOT/benches/static_pins.inc

.control
set num_threads=1

* SOURCE TEMPERATURE
noise v(cal) vcal lin 1 5.25e9 5.25e9
let t_source = inoise_spectrum^2/(4*1.380649e-23*50)
if abs(t_source - 290) gt 0.5
  echo "ERROR: source resistors at $&t_source K in .noise, not 290 K"
  quit 1
end

* NOISE FIGURE
noise v(rfout) vsig_hi lin 1 5.25e9 5.25e9
let f = inoise_spectrum^2/(4*1.380649e-23*290*50)
if f lt 1
  echo "ERROR: noise factor below one, the noise analysis failed"
  quit 1
end
let nf_db = 10*log10(f)
echo "nf_db = $&nf_db"
.endc
.end
