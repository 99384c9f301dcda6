* wadband output buffer

.subckt buffer vdd vss in out vbn

* FOLLOWER
xmf vdd in src vss sg13_lv_nmos w=240u l=0.13u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u ; gm for about 3.3 dB loss into 50 ohm

* SINK
xms src vbn vss vss sg13_lv_nmos w=264u l=0.5u ng=24 as=53.46p ad=50.16p ps=295.7u pd=273.1u ; 8 mA from the vbn unit at the follower's source level

* DC BLOCK
xcb src out cap_cmim w=70u l=70u ; 7.3 pF, 10 ohm at 2.14 GHz

* WIRING
xwin in vss cparasitic c=10f
xwsrc src vss cparasitic c=20f
xwout out vss cparasitic c=20f

.ends buffer
