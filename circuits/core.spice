* Common-source pair, shared cascode and bias
.include bias.spice

.subckt core vdd vss en_lo en_hi lg_lo lg_hi s_lo s_hi out vbn

* LOW BAND
xcblo lg_lo g1 cap_cmim w=58u l=58u  ; 5 pF DC block, 15 ohm at 2.14 GHz
xfdlo vg_lo g1 vss rppd w=0.5u l=38u b=0  ; 20 kohm gate feed
xcadd g1 s_lo cap_cmim w=6.5u l=6.5u  ; C_added, with the precharge gate's junctions 0.42 pF on the gate
xm1 x g1 s_lo vss sg13_lv_nmos w=192u l=0.13u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u  ; 5 mA, gm1 about 50 mS, gate contacted at both ends
xdclo vg_lo vss cap_cmim w=36u l=36u

* HIGH BAND
xcbhi lg_hi g2 cap_cmim w=36u l=36u  ; 2 pF DC block
xfdhi vg_hi g2 vss rppd w=0.5u l=38u b=0
xm2 x g2 s_hi vss sg13_lv_nmos w=80u l=0.13u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u  ; 3 mA, gate contacted at both ends
xdchi vg_hi vss cap_cmim w=36u l=36u

* SHARED CASCODE
xm3 out vg3 x vss sg13_lv_nmos w=192u l=0.13u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u
xfd3 vdd vg3 vss rppd w=0.5u l=19u b=0  ; 10 kohm, keeps the supply lead off the cascode gate
xdc3a vg3 vss cap_cmim w=58u l=58u  ; 10 pF in all, S21 at 5.25 GHz falls 0.35 dB with 5 pF
xdc3b vg3 vss cap_cmim w=58u l=58u

* SUPPLY BYPASS
* Two 5 pF units, each behind 10 ohm of rsil. The 5 ohm in all damps the
* resonance of the 10 pF with a 1 nH supply lead near 1.6 GHz.
xbyc1 vdd byp1 cap_cmim w=58u l=58u
xbyr1 byp1 vss vss rsil w=4u l=4.5u b=0
xbyc2 vdd byp2 cap_cmim w=58u l=58u
xbyr2 byp2 vss vss rsil w=4u l=4.5u b=0

* BIAS
xbias vdd vss en_lo en_hi vg3 vg_lo vg_hi g1 g2 vbn bias
.ends core
