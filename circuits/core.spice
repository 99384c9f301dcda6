* Common-source pair, shared cascode and bias
.include bias.spice

.subckt core vdd vss en_lo en_hi lg_lo lg_hi s_lo s_hi out vbn

* LOW BAND
xcblo lg_lo g1 cap_cmim w=58u l=58u  ; 5 pF DC block, 15 ohm at 2.14 GHz
xfdlo vg_lo g1 vss rppd w=0.5u l=38u b=0  ; 20 kohm gate feed
xcadd g1 s_lo cap_cmim w=7.5u l=7.5u  ; C_added, brings the gate capacitance to 0.42 pF
xm1 x g1 s_lo vss sg13_lv_nmos w=192u l=0.13u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u  ; 5 mA, gm1 about 50 mS
xdclo vg_lo vss cap_cmim w=36u l=36u

* HIGH BAND
xcbhi lg_hi g2 cap_cmim w=36u l=36u  ; 2 pF DC block
xfdhi vg_hi g2 vss rppd w=0.5u l=38u b=0
xm2 x g2 s_hi vss sg13_lv_nmos w=80u l=0.13u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u  ; 3 mA
xdchi vg_hi vss cap_cmim w=36u l=36u

* SHARED CASCODE
xm3 out vdd x vss sg13_lv_nmos w=192u l=0.13u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u

* BIAS
xbias vdd vss en_lo en_hi vg_lo vg_hi vbn bias

* WIRE LOADS
xwg1 g1 vss cparasitic c=10f
xwg2 g2 vss cparasitic c=10f
xwx x vss cparasitic c=15f
xwout out vss cparasitic c=20f
xwslo s_lo vss cparasitic c=5f
xwshi s_hi vss cparasitic c=5f
.ends core
