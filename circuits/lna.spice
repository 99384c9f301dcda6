* Dual-band LNA with band-pass high-band input
.include core.spice
.include ../models/coil.spice

.subckt lna vdd vss rfin_lo rfin_hi out en_lo en_hi vbn
xcore vdd vss en_lo en_hi lg_lo lg_hi s_lo s_hi out vbn core

* LOW-BAND INPUT
xlg1 rfin_lo lg_lo coil l=12n fq=2.14e9  ; with Ls1, tunes M1's gate (0.45 pF with C_added and wiring) to 2.14 GHz, set on the extracted core
xls1 s_lo vss coil l=0.35n fq=2.14e9  ; M1's degeneration: brings the input's real part, gm Ls / Ctot plus losses, to 50 ohm

* HIGH-BAND INPUT
xcp rfin_hi bp cap_cmim w=17.65u l=17.65u  ; 470 fF series MIM: with Lp a high-pass that keeps this branch's 2.14 GHz gain down (hi_rejection)
xlp bp vss coil l=1.8n fq=5.25e9  ; band-pass shunt coil, 1.5 nH matched better but cost 0.4 dB of NF at 5.25 GHz
xlg2 bp lg_hi coil l=3n fq=5.25e9  ; with Cp, Lp and Ls2, tunes M2's gate to 5.25 GHz, set on the extracted core
xls2 s_hi vss coil l=0.5n fq=5.25e9  ; M2's degeneration: the real part of the 5.25 GHz input

* DUAL-RESONANT LOAD
xl1 out vdd coil_dual l=2.35n  ; shunt coil of the load: with C1 and the node's own capacitance, the upper peak
xc1 out vdd cap_cmim w=10u l=10u  ; 152 fF: trims the upper peak to 5.25 GHz
xl2 out mid coil_dual l=9.28n  ; series branch with C2, resonant at 2.66 GHz between the bands, splits the load into two peaks
xc2 mid damp cap_cmim w=16u l=16u  ; 387 fF: places the lower peak at 2.14 GHz
xrd damp vdd vss rppd w=10u l=0.23u b=0  ; 13 ohm in the series branch: damps it so both peaks keep a loaded Q of 5 or less
xrl out vdd vss rppd w=2u l=2.17u b=0  ; 315 ohm across the load: gain against the loaded Q of 5 or less
.ends lna
