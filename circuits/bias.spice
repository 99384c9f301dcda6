* Constant-gm reference, band mirrors and sink bias

.subckt bias vdd vss en_lo en_hi vg3 vg_lo vg_hi g1 g2 vbn

* CONSTANT-GM CORE
* The pair runs in moderate inversion at L = 1 um. At L = 0.13 um the drain
* voltage of xnb moved the current by 10 percent per 100 mV of supply, and at
* 0.5 um its mismatch set a third of the spread of M1's current.
xna nb nb vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xnb pb nb nr vss sg13_lv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; K = 4
xrgm nr vss vss rppd w=2u l=14u b=0  ; 1.8 kohm, rppd for its low temperature coefficient
xpa nb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; two 8 um unit fingers
xpb pb pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* START-UP
xstp st vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-up, under 1 uA
xstn st nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstk stk st vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstg pb aw stk vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; kick held off in standby, so st waits high

* ENABLE INPUTS
xpdlo en_lo vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak pull-down, an open pin turns its band off
xpdhi en_hi vdd vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xilop enb_lo en_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xilon enb_lo en_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xihip enb_hi en_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xihin enb_hi en_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* STANDBY
* sb is high with both bands off. It stops the constant-gm core, the band
* mirrors and the sink bias, so the follower and the detector draw nothing.
* sbd follows sb late and stretches the precharge after a wake-up, because the
* core and its loop need up to 40 ns to settle.
xsbp1 sbm en_lo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbp2 sb en_hi sbm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsbn1 sb en_lo vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsbn2 sb en_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xawp aw sb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xawn aw sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffnb nb sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsdr sb sbd vss rppd w=0.5u l=68u b=0  ; 36 kohm
xsdc sbd vss cap_cmim w=26u l=26u  ; 1 pF
xsdp sdb sbd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsdn sdb sbd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* LOW-BAND MIRROR
* The reference is four of M1's fingers behind a replica of the cascode, so it
* sits at M1's drain voltage. The mirror runs whenever either band is on, and
* EN_LO only holds M1's gate low, because switching the mirror kicked pb and
* the constant-gm loop took about 25 ns to recover.
xplo dlo pb vdd vdd sg13_lv_pmos w=136u l=1u ng=17 as=27.04p ad=27.04p ps=150.76u pd=150.76u  ; 17 unit fingers, 410 uA
xswlo vg_lo sb dlo vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xclo vg_lo vg3 nlo vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  ; replica of M3
xrlo1 nlo vg_lo vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; four of M1's fingers, 1:12
xrlo2 nlo vg_lo vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrlo3 nlo vg_lo vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrlo4 nlo vg_lo vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xofflo vg_lo sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgolo g1 enb_lo vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds M1 off

* LOW-BAND PRECHARGE
* For about 30 ns after EN_LO rises, a transmission gate shorts the 20 kohm
* feed so the mirror recharges M1's gate and DC block directly.
xosrlo enb_lo dly_lo vss rppd w=0.5u l=59u b=0  ; 31 kohm
xosclo dly_lo vss cap_cmim w=26u l=26u  ; 1 pF
xwklo dly_lo sdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds the pulse on after a wake-up
xplp1 prb_lo en_lo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xplp2 prb_lo dly_lo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpln1 prb_lo en_lo pln vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xpln2 pln dly_lo vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xplip pr_lo prb_lo vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xplin pr_lo prb_lo vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnlo vg_lo pr_lo g1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  ; its falling gate offsets the PMOS kick on g1
xtplo vg_lo prb_lo g1 vg_lo sg13_lv_pmos w=64u l=0.13u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  ; well on the source, to avoid the body effect at 0.65 V
xcplo prb_lo vdd cap_cmim w=18u l=18u  ; RF ground on the gate, its driver loads g1 through the overlap

* HIGH-BAND MIRROR
xphi dhi pb vdd vdd sg13_lv_pmos w=104u l=1u ng=13 as=20.96p ad=20.96p ps=117.24u pd=117.24u  ; 13 unit fingers, 300 uA
xswhi vg_hi sb dhi vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xchi vg_hi vg3 nhi vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xrhi1 nhi vg_hi vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; two of M2's fingers, 1:10
xrhi2 nhi vg_hi vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xoffhi vg_hi sb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgohi g2 enb_hi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds M2 off

* HIGH-BAND PRECHARGE
xosrhi enb_hi dly_hi vss rppd w=0.5u l=59u b=0
xoschi dly_hi vss cap_cmim w=26u l=26u
xwkhi dly_hi sdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xphp1 prb_hi en_hi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xphp2 prb_hi dly_hi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xphn1 prb_hi en_hi phn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xphn2 phn dly_hi vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xphip pr_hi prb_hi vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xphin pr_hi prb_hi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtnhi vg_hi pr_hi g2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtphi vg_hi prb_hi g2 vg_hi sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcphi prb_hi vdd cap_cmim w=18u l=18u

* SINK BIAS
xpbn sbn pb vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xswbn vbn sb sbn vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xnbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 50 uA unit for the buffer and detector sinks
xoffbn vbn sb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcbn vbn vss cap_cmim w=20u l=20u
.ends bias

