* wadband square-law detector

.subckt detector vdd vss in det vbn

* COUPLING AND ATTENUATOR
* The coupling MIM against the shunt MIM and the gate's own 38 fF passes 0.6 of the load
* node to the gate, so both tones at -30 dBm stay within 1 dB of the square law at ff_cold.
xcc in gate cap_cmim w=7.3u l=7.3u ; 80 fF, 32 fF on the load node
xcatt gate vss cap_cmim w=3.16u l=3.16u ; 15 fF

* GATE FEED
* The gate takes 0.6 of the drain voltage, so the drain sits at the rectifier VGS
* divided by 0.6 and every rectified shift reaches the drain 1.67 times larger. At ff,
* 85 C and 1.08 V the idle drain is only 0.5 V, so a larger fraction would take the
* detector under the latch's 0.45 V with both test tones.
xrtop diode gate vss rppd w=0.5u l=160u b=0 ; 84 kohm
xrbot gate vss vss rppd w=0.5u l=240u b=0 ; 125 kohm, 50 kohm on the gate against 340 ohm of coupling reactance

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
