* Dual-band LNA with band-pass high-band input
.include core.spice
.include ../models/coil.spice

.subckt lna vdd vss rfin_lo rfin_hi out en_lo en_hi vbn
xcore vdd vss en_lo en_hi lg_lo lg_hi s_lo s_hi out vbn core

* LOW-BAND INPUT
xlg1 rfin_lo lg_lo coil l=12n fq=2.14e9
xls1 s_lo vss coil l=0.35n fq=2.14e9

* HIGH-BAND INPUT
xcp rfin_hi bp cap_cmim w=17.65u l=17.65u
xlp bp vss coil l=1.8n fq=5.25e9
xlg2 bp lg_hi coil l=3n fq=5.25e9
xls2 s_hi vss coil l=0.5n fq=5.25e9

* DUAL-RESONANT LOAD
xl1 out vdd coil_dual l=2.35n
xc1 out vdd cap_cmim w=10u l=10u
xl2 out mid coil_dual l=9.28n
xc2 mid damp cap_cmim w=16u l=16u
xrd damp vdd vss rppd w=10u l=0.23u b=0
xrl out vdd vss rppd w=2u l=2.17u b=0
.ends lna
