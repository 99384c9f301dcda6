* StrongARM comparator with return-to-zero output and clock buffer
.subckt latch vdd vss det vth clk dec

* CLOCK BUFFER
xmckn1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the CLK pin
xmckp1 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice n for equal edges
xmckn2 ck clkb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; drives tail and precharge gates
xmckp2 ck clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice n for equal edges
* The compensation capacitors get their own slower driver, so their charge leaves as the tail falls.
xmccn ckc clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak, reset has 20 ns
xmccp ckc clkb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; slow rise that tracks the tail fall

* INPUT PAIR AND TAIL
* 4 um2 per device sets the pair's offset sigma near 3 mV. Each input also carries a copy
* of its device as a MOS capacitor on ckc, whose channel empties as the pair's channel forms
* and returns the gate charge that would otherwise kick det.
xmdet xa det tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 4 um2 for 3 mV offset sigma
xmvth xb vth tail vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; matches xmdet
xmcdet ckc det ckc vss sg13_lv_nmos w=7u l=0.5u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u ; 7/8 of the pair gate cancels best from 0.45 to 0.85 V
xmcvth ckc vth ckc vss sg13_lv_nmos w=7u l=0.5u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u ; matches xmcdet
xmtail tail ck vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 1.3 ns decision at ss and -20 C

* REGENERATIVE LOAD
xmna outa outb xa vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; short, for fast regeneration
xmnb outb outa xb vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches xmna
xmpa outa outb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; short, for fast regeneration
xmpb outb outa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; matches xmpa

* PRECHARGE
xmra outa ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; resets in well under 20 ns
xmrb outb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrxa xa ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrxb xb ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFERS
* Equal inverters isolate the StrongARM outputs from the logic behind them.
xmbn1 outa_n outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; light load on the StrongARM outputs
xmbp1 outa_n outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbn2 seta outa_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the decision gate
xmbp2 seta outa_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbn3 outb_n outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbp3 outb_n outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RETURN-TO-ZERO DECISION
* DEC is high only while outa is high and outb low, which is a finished decision for det below
* vth. Precharge takes it low in every reset, so a compare that does not regenerate (both
* outputs high, or both fallen) reads low and never repeats the previous decision.
xmvp1 valid_n seta vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvp2 valid_n outb_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmvn1 valid_n seta sv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit gate
xmvn2 sv outb_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT INVERTER
xmon dec valid_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives 10 fF and the sequencer input
xmop dec valid_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends latch
