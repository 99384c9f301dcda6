* wadband square-law detector

.subckt detector vdd vss in det vbn

* COUPLING
xcc in gate cap_cmim w=12u l=12u ; 216 fF, large against the rectifier gate

* GATE FEED
* The gate takes 0.65 of the drain voltage, so the drain sits at the rectifier VGS
* divided by 0.65 and every rectified shift reaches the drain 1.5 times larger.
xrtop diode gate vss rppd w=0.5u l=130u b=0 ; 68 kohm
xrbot gate vss vss rppd w=0.5u l=240u b=0 ; 125 kohm, 41 kohm on the gate against 340 ohm of coupling reactance

* RECTIFIER
xmd diode gate vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; weak inversion at 22 uA for a steep law
xcd diode vss cap_cmim w=18u l=18u ; 0.5 pF RF ground on the drain

* CURRENT SOURCE
xmn pref vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; half a vbn unit, 25 uA
xmpr pref pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpo diode pref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 25 uA, sets the recovery slew on the filter caps

* FILTER
xrf diode det vss rppd w=0.5u l=1.6u b=0 ; 1 kohm
xcf det vss cap_cmim w=52u l=52u ; 4 pF, holds the latch kickback well under 1 mV

* WIRING
xwin in vss cparasitic c=5f

.ends detector
