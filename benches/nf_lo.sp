wadband NF at 2.14 GHz from .noise, concurrent and selectable, with the F_add split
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
vsig_lo src_lo 0 dc 0 ac 1
rs_lo src_lo rfin_lo 50 temp=-10.15
rs_hi rfin_hi 0 50 temp=-10.15
rload rfout 0 50 noisy=0
vcal cal_src 0 dc 0 ac 1
rcal cal_src cal 50 temp=-10.15
rcal_load cal 0 1e9 noisy=0

* ENABLES, CLOCK AND THRESHOLD
ven_lo en_lo_src 0 dc {vdd}
ren_lo en_lo_src en_lo 1k
ven_hi en_hi_src 0 dc {vdd}
ren_hi en_hi_src en_hi 1k
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50

.control
set num_threads=1
let kt0r = 4*1.380649e-23*290*50

* SOURCE TEMPERATURE
noise v(cal) vcal lin 1 2.14e9 2.14e9
let t_source = inoise_spectrum^2/(4*1.380649e-23*50)
if abs(t_source - 290) gt 0.5
  echo "ERROR: source resistors at $&t_source K in .noise, not 290 K"
  quit 1
end

* CONCURRENT
* The drops across the source coils' loss resistors track the M1 and M2 currents.
op
let s_lo = v(xdut.xlna.s_lo)
let s_hi = v(xdut.xlna.s_hi)
set s_lo_conc = "$&s_lo"
set s_hi_conc = "$&s_hi"
noise v(rfout) vsig_lo lin 1 2.14e9 2.14e9
let f = inoise_spectrum^2/kt0r
set f_conc = "$&f"

* IDLE SOURCE SILENT
alter rs_hi noisy=0
noise v(rfout) vsig_lo lin 1 2.14e9 2.14e9
let f = inoise_spectrum^2/kt0r
set f_nosource = "$&f"
alter rs_hi noisy=1

* IDLE COILS SILENT
alter @r.xdut.xlna.xlp.rloss[noisy]=0
alter @r.xdut.xlna.xlg2.rloss[noisy]=0
alter @r.xdut.xlna.xls2.rloss[noisy]=0
noise v(rfout) vsig_lo lin 1 2.14e9 2.14e9
let f = inoise_spectrum^2/kt0r
set f_nocoils = "$&f"
alter @r.xdut.xlna.xlp.rloss[noisy]=1
alter @r.xdut.xlna.xlg2.rloss[noisy]=1
alter @r.xdut.xlna.xls2.rloss[noisy]=1

* SELECTABLE
alter ven_hi dc=0
op
let s_lo = v(xdut.xlna.s_lo)
let s_hi = v(xdut.xlna.s_hi)
set s_lo_sel = "$&s_lo"
set s_hi_sel = "$&s_hi"
noise v(rfout) vsig_lo lin 1 2.14e9 2.14e9
let f = inoise_spectrum^2/kt0r
set f_sel = "$&f"

* FIGURES
let f_conc = $f_conc
let f_sel = $f_sel
let f_nosource = $f_nosource
let f_nocoils = $f_nocoils
if (f_conc lt 1) | (f_sel lt 1) | (f_nosource lt 1) | (f_nocoils lt 1)
  echo "ERROR: a noise factor below one, the noise analysis failed"
  quit 1
end
let nf_db = 10*log10(f_conc)
echo "nf_db = $&nf_db"

* The selectable figures count only if M2 is off and M1 kept its current.
let m1_ratio = $s_lo_sel/$s_lo_conc
let m2_ratio = $s_hi_sel/$s_hi_conc
echo "m1_current_ratio = $&m1_ratio"
echo "m2_current_ratio = $&m2_ratio"
if (abs(m2_ratio) lt 0.01) & (abs(m1_ratio - 1) lt 0.1)
  let nf_sel_db = 10*log10(f_sel)
  let penalty_db = nf_db - nf_sel_db
  let fadd = f_conc - f_sel
  let fadd_source = f_conc - f_nosource
  let fadd_coils = f_conc - f_nocoils
  let fadd_device = fadd - fadd_source - fadd_coils
  echo "nf_sel_db = $&nf_sel_db"
  echo "penalty_db = $&penalty_db"
  echo "fadd = $&fadd"
  echo "fadd_source = $&fadd_source"
  echo "fadd_coils = $&fadd_coils"
  echo "fadd_device = $&fadd_device"
else
  echo "selectable run not in its mode, so nf_sel_db and penalty_db are not printed"
end
.endc
.end
