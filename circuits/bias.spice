* Constant-gm reference, band mirrors and sink bias

.subckt bias vdd vss en_lo en_hi vg_lo vg_hi vbn

* CONSTANT-GM CORE
* The pair runs in moderate inversion at L = 0.5 um. At L = 0.13 um the drain
* voltage of xnb moved the current by 10 percent per 100 mV of supply.
xna nb nb vss vss sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xnb pb nb nr vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u  ; K = 4
xrgm nr vss vss rppd w=2u l=14u b=0  ; 1.8 kohm, rppd for its low temperature coefficient
xpa nb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xpb pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* START-UP
xstp st vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, under 1 uA
xstn st nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstk pb st vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ENABLE INPUTS
xpdlo en_lo vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-down, an open pin turns its band off
xpdhi en_hi vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xilop enb_lo en_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xilon enb_lo en_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xihip enb_hi en_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xihin enb_hi en_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOW-BAND MIRROR
xplo dlo pb vdd vdd sg13_lv_pmos w=18u l=1u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u  ; 56 uA, M1 sits at a lower drain voltage than its reference
xswlo vg_lo enb_lo dlo vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrlo vg_lo vg_lo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one finger of M1
xofflo vg_lo enb_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HIGH-BAND MIRROR
xphi dhi pb vdd vdd sg13_lv_pmos w=27u l=1u ng=6 as=6.48p ad=5.13p ps=38.88u pd=29.28u
xswhi vg_hi enb_hi dhi vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrhi vg_hi vg_hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one finger of M2
xoffhi vg_hi enb_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SINK BIAS
xpbn vbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xnbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 50 uA unit for the buffer and detector sinks
xcbn vbn vss cap_cmim w=20u l=20u
.ends bias
