# Design notes

Short notes on what failed during design, why, and what we changed. Figures come from `signoff sim signoff/wadband.toml BENCH --corner tt` unless a note names another run.

## Latch

- **Hysteresis from the SR latch.** The StrongARM outputs first drove the NAND inputs directly. The NAND input charge depends on the held state, which gave about 5 mV of hysteresis, so +5 and +2 mV compares after a low decision came out wrong. We put two equal inverters on each StrongARM output ahead of the NAND latch.
- **Kickback onto det.** The input pair's channel charge forms as the tail falls, and it kicked a 2 pF det node by 12.5 mV (25 fC) at 0.85 V. We added a MOS capacitor on each input at 7/8 of the pair's size, driven in antiphase, which leaves +0.6 to -0.8 mV after the compare from 0.45 to 0.85 V.
- **Compensation released early.** Driving the compensation capacitors from the main clock released their charge about 50 ps before the pair's, a 10.7 mV spike at 0.85 V. They now have their own slower driver (PMOS 3u), and the peak is 2.9 mV.
- **A latch that stops regenerating read as right.** The NAND SR latch held DEC through every reset. Once VTH is held at one DC level through a step, the dummy compare expects the same bit as the judged ones, so a latch that decided once and then stopped regenerating kept DEC at the right value and the self-test counted no error. The bench had hidden this by moving VTH to 100 mV on the other side of the flip point for the dummy compare, which no DC tester can do, and at ff, 85 C and 1.08 V that level (about 0.393 V) lay under the latch's range. We removed the SR latch. DEC is now the AND of a finished decision (outa high, outb low) and returns to zero in every reset, so a compare without a decision reads low. With the tail device's drain on a misspelt net (the planted fault `latch_no_regeneration`), no compare decides, latch_block at tt counts 9 errors, and the function bench's threshold search finds no flip, so the part is rejected (6 wrong step results at tt, scratch runs on a patched copy, 2026-12-24).
- **A one-sided slip in the latch is an offset, not a fail.** The first planted latch fault wired one PMOS of the cross-coupled load as a diode. latch_block at tt counted 8 errors, but the decision still regenerated with about 27 mV of offset, which the threshold search took up (flip point 0.666 V against 0.638 V), and the function bench at tt then made no wrong decision. The calibration through the latch cancels any offset of this kind, so the planted case now stops every decision.
- **MOS instance names.** The kit's MOS devices are subcircuits, so instances named `m...` fail with "could not find a valid modelname". Every device is an `x` instance.

## Benches

- **Comparisons in ngspice control blocks.** `>` and `<` in `let` and `if` are taken as output and input redirection, so `let bit = level > half` silently wrote a file and kept `level`. Every deck uses `gt` and `lt`.
- **Maximum step.** `tran 10p` caps the internal step at 10 ps, which made the latch bench take 37 s. Decks give a coarse print step and let the truncation error set the step, except where a DFT needs a fixed resolution.
- **Gear damping at 5.25 GHz.** The function bench first ran with `method=gear` and reltol 1e-4, and its 5.25 GHz tone gain read 15.6 dB, against 16.0 dB from trapezoidal steps of 4 ps (scratch runs of the deck's first 400 ns at tt). At reltol 1e-3 gear read 12.0 dB. Gear's numerical damping eats a tone sampled ten times a period. Trapezoidal steps of 10 ps still read 0.15 dB low, because the trapezoidal rule warps the frequency of every reactance by a few percent at that step. The tone-gain run now takes trapezoidal steps of 5 ps over 125 ns, and the self-test run, which needs no gain accuracy, takes 20 ps steps. The det bench had the same options and took 128 s a sample against its 60 s budget, and with trapezoidal steps it takes 45 s (sign-off runs of 2026-12-23).
- **Function bench time.** With twelve self-test steps of 280 ns at reltol 1e-4 the bench ran well over its 4 minute budget. Steps of 200 ns leave 110 ns of settling before the first counted compare, and the bench prints the smallest detector margin against VTH at a compare (`selftest_margin_mv`), so a step too short for a corner shows as a shrinking margin before it shows as an error.
- **Self-test reads past the run.** With the steps shortened, the last DEC read (20 ns after the final compare at 2530 ns) fell after a 2540 ns transient, and ngspice stopped on an index out of range. The run now ends at 2560 ns.
- **A planted fault that voided its run.** The noise bench first ended with an `ERROR:` line when its selectable run was out of mode. Under the planted enable faults that line voided the whole run, so the current-ratio rows gave no value and the faults counted as not caught. The bench now prints both ratios and a plain line, and leaves out only the selectable figures, so the ratio rows fail on their values.
- **Stand-in load on the LNA bench.** lna_block first loaded the LNA with 100 fF in place of the buffer and detector, which present 213 fF (buffer_block at tt). Its upper load peak read 5.53 GHz against 4.98 GHz in the macro. The bench now loads the LNA with the real buffer and detector.
- **Echo of an indexed vector.** `echo "$&p[2]"` printed the whole vector in the iip3 bench. Each element is copied into a scalar with `let` before it is printed.
- **Start-up crossing missed.** At ss_cold with best-case passives the core already drew 3.152 mA when the supply reached 90 percent, just under half of its final 6.32 mA, and `meas when ... rise=1 td=t90` found no crossing, because the crossing lay inside the step that holds t90. The bench now searches the samples after t90 for the first one at half current or more and interpolates in the step before it (0.37 ns there, `signoff sim crossings/crossings.toml startup --corner ss_cold_bcs`).
- **Noise source temperature.** ngspice 45 takes a resistor's instance `temp` as an offset of 27 C in `.noise`, so `temp=16.85` put the sources at 317 K. The noise benches give `temp=-10.15` and check the source at 290 K in every run from a calibration resistor, and stop with an error if it is off by more than 0.5 K.
- **The stock flow ran out of time in CI.** The flow bench gave the sequencer's flow 840 s. In the CI of commit 717f496 it started 15 minutes into the spec phase, beside about 32 ngspice runs on eight cores, and was still in detailed routing when the time ran out, so the rows routed and slack had no value; the CI of commit dbc8959 had passed with the same flow. Beside seven ngspice runs it took 170 s (244 s of CPU, `python3 flow/run.py`, 2026-12-25). It is now allowed 45 minutes, as the long benches are.

## Low-noise input

- **The low-pass HI match does not break the penalty.** The HI branch's band-pass network was swapped back to a low-pass L-section (Cp and Lp exchanged) as a planted fault aimed at the penalty row. At tt the penalty rose only from 0.23 dB to 0.40 dB (0.39 dB at ss_hot, nf_lo with the patch applied to a copy), with the idle-source part of F_add growing from 0.004 to 0.079. M1's small total gate capacitance (0.45 pF at gm1 47 mS) keeps every F_add term low, so a source noise that the band-pass network was meant to shield is not enough to exceed 1.0 dB. Other plausible slips (a 200 ohm gate feed on M2, a tiny Ls2, twice the M2 current) stayed under 0.4 dB too. The fault is held instead by the project's row `hi_rejection` (LO minus HI branch gain at 2.14 GHz, 15 dB or more), which it takes from 24.6 dB to 11.0 dB. Its patch keeps every instance name, because the noise bench silences the idle coils by name and a renamed coil would crash the bench instead of failing a row.

## Enables

- **Slow LO recovery after EN_LO rises.** When EN_LO was low, the mirror pulled M1's gate to ground, and when it rose again the gate returned through its 20 kohm feed against the 5 pF DC block and the gate capacitance, a time constant of about 110 ns (enable_lo 156 ns at tt in the first version of the enable bench). At ss_cold the self-test made two wrong decisions after EN_LO rose. A 2 pF block with a 16 nH Lg1 and a 10 kohm feed settled five times faster but cost 0.28 dB of NF at 2.14 GHz, so we kept the block and changed the bias instead. While a band is off, only its gate is held low (xgolo, xgohi), so the DC block and decoupling stay charged. When the enable rises, a transmission gate driven by an RC one-shot (31 kohm and 1 pF, about 30 ns) shorts the feed, and the references run at 410 uA (LO) and 290 uA (HI). The enable bench now reads 28.5 and 25.6 ns at tt and 36.0 and 33.3 ns at ss_hot and ss_cold (schematic runs of 2026-12-23).
- **Weak precharge gate at ss_cold.** Both devices of the transmission gate passed a 0.67 V node from a 1.08 V supply, and the PMOS body effect raised its threshold further. The PMOS (64 um) now has its n-well on its own source vg_lo, so it needs a well of its own in the layout.
- **Lossy shunt on g1.** The precharge PMOS's gate overlap, driven by a 1 um NAND pull-up, put a lossy shunt on g1 and cost 0.08 dB of NF at 2.14 GHz at tt. The NAND and inverter now use 4 um devices and a 0.5 pF MIM from prb_lo to VDD.
- **Mirror switching kicked the PMOS gate line.** Switching a band's mirror on with its enable kicked pb through the mirror's drain overlap, and the constant-gm loop recovered with about 25 ns, leaving g1 up to 10 mV high when the precharge ended. The mirrors now run whenever either band is on, at 0.4 mA (LO) or 0.3 mA (HI) of extra current while one band is off.
- **Slow wake-up from standby.** Stopping the constant-gm core in standby first left the start-up node rising through its 1 uA pull-up, so the kick came 15 ns late and M1 took 300 ns to reach its current. The kick now sits in series with a switch gated by the standby flag, so the start-up node waits high and the kick starts at once, and a delayed copy of the standby flag (36 kohm and 1 pF) holds the precharge on for about 50 ns after a wake-up. Wake-up to gain within 0.5 dB takes 42 to 62 ns (enable bench, schematic). A 5 pF decoupling MIM on pb made it slower (112 ns at tt) and was not kept.
- **A standby pull-up stalled the self-test transient.** A PMOS that pulled pb to VDD in standby made the function bench's transient stall for minutes at ss_hot between 175 and 195 ns, while EN_HI was off. The NMOS side of the constant-gm core already stops in standby, so we removed the pull-up, and standby stays under 1 uA.

## Supply

- **Oscillation through the supply lead.** M3's gate sat on the VDD pin, and with 1 nH and 0.1 ohm in series with VDD mu fell to -0.28 at 6.76 GHz at tt and -0.31 at 6.61 GHz at ff_cold, while a 0.2 pC kick on RFOUT grew to 358 mV pp at ff_cold (stab and ringdown on the committed design before the fix). M3's gate now sits on vg3 (10 kohm rppd from VDD and 10 pF to VSS), and a bypass of two 5 pF MIMs, each with 10 ohm of rsil, damps the lead. vg3 alone gave mu 1.29 above 1 GHz at tt, and the bypass raises it to 1.45.
- **Cascode gate decoupling costs gain.** A 2 pF MIM on vg3 cost 0.87 dB of S21 at 5.25 GHz, because its impedance sits in series with M3's gate capacitance. 5 pF cost 0.36 dB and 10 pF costs 0.05 dB.

## Resistors of the core

- The gate feeds (xfdlo, xfdhi, 20 kohm) and the cascode gate feed (xfd3, 10 kohm) are rppd, large for low noise and with no DC current.
- The gm-setting resistor (xrgm, 1.8 kohm) is rppd for its low temperature coefficient.
- The one-shot and delay resistors (31 and 36 kohm) are rppd, where the spread only moves a pulse width.
- The bypass damping resistors (xbyr1, xbyr2, 10 ohm) are rsil, which suits the low value, and whose temperature coefficient only moves the damping.
- The mirrors have no rsil degeneration. M1's source is the RF coil, so the LO mirror can't be degenerated on both sides. Mismatch runs (lna_block at tt, 8 samples, M1 current sigma over mean) put the spread in the constant-gm pair and the reference fingers rather than the PMOS mirrors: 5.2 percent before, 5.3 percent with PMOS mirrors of four times the area, 4.1 percent with a constant-gm pair of four times the area (kept), and 3.2 percent with 16 reference fingers as well (not kept, another 410 uA).

## Self-test

- **A settling band fails a screening threshold.** With the threshold set from the gain limit, a band still settling after its enable is a wrong decision even at tt. The enable fixes above close this, and the settling time in the self-test is twice the slowest wake-up (62 ns at ss_hot and ss_cold, so 130 ns).
- **The detector left its law at -20 dBm.** With the whole load-node swing on the rectifier gate, both tones at -20 dBm took the detector to 0.09 V at ff_cold. A capacitive divider (80 fF into the gate, 15 fF shunt) now passes 0.61 of the node, and the test power is -30 dBm per input. The divider presents the same 32 fF to the load node, so S21 did not move.
- **Trapezoidal steps stalled without RF.** In one mismatch sample at ss_cold, the RF-off self-test run stopped with "timestep too small" at node lg_lo with trapezoidal steps of 100 ps. That run now uses Gear, and the runs with RF stay trapezoidal.
- **The bench drove 3 V into EN_LO for the first 2 ns.** On the extracted core at ss_cold the first judged compare after EN_LO rose (RF off) read det 10.9 mV under its idle level, a wrong decision. The function bench built its enable and envelope tables with `vector(n)`, which counts 0 to n-1 rather than giving zeros, so the entries before the first step held 1 and 3. EN_LO ramped to 3 V and both sources to 1 to 3 V amplitude before the first step, which swung the load node from 0.1 to 2.7 V and pulled the detector down to 0.39 V. The detector climbs back at the slew of its 25 uA source and then with a 14 ns time constant, which at ss_cold took longer than the 130 ns wait. The tables now start from zeros, and the same run at ss_cold on the netlist of the CI run gives no wrong decision, with the first judged shift at -0.01 mV. Stepping EN_LO alone, with the 5.25 GHz band on and RF off, moves det by at most 0.44 mV on the same netlist.
- **The two bands shift the detector differently at the same S21.** At the S21 limit the 5.25 GHz band shifts the detector more than the 2.14 GHz band (6.60 against 5.07 mV at ss_cold, large_signal), so the threshold rule has a figure for each band. We have not found the cause.

- **The detector fell under the latch's range at a crossing.** At ff, 85 C and 1.08 V with wcs passives, the detector idled at 0.461 V and read 0.429 V with both test tones (large_signal in the crossing runs), under the latch's 0.45 V. The gate feed now passes 0.6 of the drain to the rectifier's gate in place of 0.65 (84 kohm over 125 kohm), which lifts the drain by 8 percent at every corner: the same crossing reads 0.461 V with both tones, and ss_cold idles at 0.744 V, under the 0.85 V top. The limit shifts grow with it, to 5.5 and 6.8 mV at ss_cold against rows of 6.0 and 7.5 mV, so the 2 mV guard of the threshold rule still holds.
- **The limit shift was read before det had settled.** After the change above, the large_signal run at ss_cold stopped on its own settling check (0.22 mV between the last two 20 ns windows, 80 ns after the tone starts). The detector's tail at ss_cold is slower (about 23 ns), and a shift read early is smaller, which flatters the guard. The limit runs now last 200 ns and read det 120 ns after the tone starts.
- **Shorter detector runs failed at ss_cold.** To save CI time, the det bench's segments were cut from 150 and 160 ns to 100 ns after a check at tt alone, where the step moved by 0.3 mV. At ss_cold, with the detector's slower tail, all 8 samples then failed the bench's own settling check (2.1 and 3.4 mV between the last two windows at -20 dBm). The segments are back at 150 and 160 ns.
- **Trapezoidal steps of 20 ps read the 5.25 GHz detector low.** The det bench at tt (mismatch sample 1, extracted core) gives a 5.25 GHz step of 121.0 mV at 20 ps and 127.7 mV at 10 ps, and 2.14 GHz steps that agree to 0.01 mV. The detector rows keep 20 ps, since their margin is over five times the error. The self-test's limit shifts come from 10 ps runs, and the judged compares of the function bench at 20 ps see shifts about 5 percent smaller than converged, which is on the side of failing a good part. For a part at the S21 limit the same error is about 0.3 mV, well inside the 2 mV guard.

- **One threshold for every step.** The bench first set VTH 8.0 mV under the flip point for compares with the 2.14 GHz band and 9.5 mV for those with the 5.25 GHz band, changing it within each step. VTH is now one DC level, 9.5 mV under the flip point, for all three steps. A 2.14 GHz band at the S21 limit shifts det by at most 6.0 mV (limit_shift_lo), so its guard grows to 3.5 mV, and the good band's smallest shift still clears the threshold by 5.06 mV (function_single at ss_hot, the 2.14 GHz tone alone, `signoff sim signoff/wadband.toml function_single --corner ss_hot,ss_cold,ff_cold -j 1` on the extracted core, 2026-12-24).

- **The latch clock ran in standby.** The sequencer clocked the latch at clk/4 whenever it was out of reset, so that the tester's threshold search could use the clock outside a test. A macro left in standby by its user was then clocked at 25 MHz with both bands off, which drew 4.86 uA at tt and 12.57 uA at ff, 85 C, 1.08 V with wcs passives (the design review's run, finding 28) against the standby row's 10 uA. The open_enables bench held CLK at 0 and never saw that state. latch_clk is now a register that runs only while a test is under way or while the tester holds the new input cal high (through two flip-flops), and a pulse is begun only on its slot and always completed. The function benches hold cal high through the search, so the first latch_clk rise moved from 15 to 55 ns, and check that CLK stays low at the slot before each sequence, when neither a test nor cal asks for it.

- **A test begun from standby passed a dead low band.** The function benches hold both user enables high, so every test there began from BOTH, with the detector biased. In standby the detector's bias is off and det sits at VSS. After EN_LO rises, det climbs back on the detector's 25 uA source through its 0.5 pF drain and 4 pF filter capacitors, and it stays more than 9.5 mV under its idle level for 173 ns at tt, 234 ns at ss_hot and 370 ns at ss_cold (scratch runs of the macro on the extracted core with EN_LO rising from the standby operating point, 2026-12-26). SETTLE came from the enable bench's wake_lo (67.8 ns at most), which reads the gain at RFOUT and not det, so the LO step's judged compares, 190 to 270 ns after the edge, still read det under VTH. The new bench function_standby_hi begins the test at the standby operating point with the 5.25 GHz tone alone and reads 111 in place of 110 at ss_hot (det 75.6, 12.6 and 1.2 mV under its idle level at the three judged compares) and at ss_cold (320, 229 and 143 mV, det 0.424 to 0.601 V against VTH 0.736 V), while tt and ff_cold read 110 (`signoff sim signoff/wadband.toml function_standby_hi --corner X`, 2026-12-26). The logic bench's model let a band settle half of SETTLE after its enable, so its starts from standby passed as well. Its model now holds det under VTH for up to 370 ns after a wake, and its four tests begun after 5 us of standby failed 6 checks (row logic_wake). Fix in the sequencer, which leaves the core, the detector's standby current and the layout as they were: two flip-flops and a counter (WAKE, 40 cycles) read how long EN_LO or EN_HI has been on, and a start that finds no band that has been on for 400 ns sets EN_LO high and EN_HI low at once and waits until it has, so from standby the first step begins 430 to 460 ns after EN_LO rises (440 ns in the benches, where the judged compares come 630 to 710 ns after it). The 150 ns of SETTLE now only cover band changes while a band is on. function_standby_hi then reads 110 at tt, ss_hot, ss_cold and ff_cold, with det within 0.05 to 0.15 mV of its idle level at the LO step's judged compares and 9.35 mV of margin at least (ss_cold), and function_standby reads 111 at all four with 5.16 mV of margin at least (ss_hot) (`signoff sim signoff/wadband.toml function_standby_hi function_standby`, 2026-12-26). The logic bench then counts no failed check in logic_wake.

## Drawn core

layout/core.py draws the core, and every row of the macro is judged on its extraction. The drawing and its extraction moved the circuit as below.

- **Extraction moved the matches and the load.** Wiring on g1, g2, x and out came to 2 to 10 times the schematic's estimates (g1 100 fF, of which about 32 fF is the DC block's bottom plate; x 96 fF, mostly the devices' own source and drain stripes). The LO match moved from 2.20 to 1.975 GHz, the HI match to 4.20 GHz and the load's upper peak from 5.075 to 4.825 GHz, and S11 at 2.14 GHz fell to -8.2 dB (sp at tt on that extraction, 2026-12-23). We re-centred the coils on the extracted core (Lg1 13.9 to 12 nH, Ls1 0.28 to 0.35 nH, Lp 2.2 to 1.8 nH, Lg2 4.5 to 3 nH, C1 and C2 slightly smaller). A shunt coil of 1.5 nH gave S11 of -27.6 dB at 5.25 GHz but cost 0.4 dB of NF at 5.25 GHz, so we kept 1.8 nH (S11 -14.1 dB, NF 3.77 dB at tt, extracted).
- **Fewer, wider fingers.** ngspice's time per step grows with the number of PSP instances, and the 378 instances of the extracted core made every transient bench slow (a det run at tt took 122 s, and 48 s with the parallel fingers merged into 106 instances). M1 and M2 now have 4 um fingers (48 and 20), with their references of 4 um among them, and the PMOS mirror bank and the wide switches 8 um fingers, so the core extracts to 255 instances and a det run at tt takes about 92 s in place of 143 s under the same load. The kit's PSP card has no gate sheet resistance, so no simulation shows what this does to the gate resistance. By hand, from the SG13G2 Process Specification (7.0 ohm/sq for salicided gate poly in section 2.7 and 15 ohm a contact in section 2.14), 4 um fingers contacted at one end would have raised M1's gate resistance from 0.63 to 2.01 ohm and M2's from 1.52 to 4.83 ohm, at a cost of 0.03 dB of NF at 2.14 GHz and 0.08 dB at 5.25 GHz (a series resistor in copies of the nf_lo and nf_hi runs at tt). Both devices are therefore contacted at both ends, which keeps them at about 0.69 and 1.55 ohm. Every NF row leaves this resistance out, so the NF figures read about 0.02 dB low at 2.14 GHz and 0.04 dB low at 5.25 GHz. xphi became 13 units of 8 um where 12.5 were wanted, so M2 runs 4 percent higher (3.03 mA at tt). S11 at 5.25 GHz lost about 1 dB to the far gate strap (-11.6 dB at ss_cold) and was not re-centred.

- **The extracted core was too slow for CI.** Magic writes the drawn core one MOS instance a finger (255 instances against 64 in the schematics of the core and its bias), and on that netlist the function bench took 529 s and function_single 597 s at tt, det 160 s a sample and the whole macro run 43 minutes of spec alone, with the planted gain fault still to rerun the function bench at every corner (signoff sim at tt, one thread a run, 8 runs side by side, 2026-12-24). Since the extraction carries capacitance only, fingers of one device whose four terminals sit on the same nets, with equal sizes and junction areas, are the same transistor in parallel. `make extracted` writes Magic's netlist with each such set as one instance with m (scripts/merge_fingers.py, 106 instances), and the macro's configuration signs off on it through the core's `extracted` key, which has signoff match it against the schematic and compare its capacitance with Magic's. In a test deck 48 fingers and one instance with m=48 gave the same drain current to ten digits in DC and AC at 2.5 GHz, and the sp bench at tt gave every S-parameter figure equal to five digits on both netlists. Writing a set as one instance with ng was tried first and is not the same circuit: the model then shares the fingers' overlap and fringe charge, the drain current's imaginary part fell by 38 percent, and S21 at 2.14 GHz rose by 0.85 dB. With m, function took 247 s and function_single 279 s at tt, and det 79 s. A merged set draws one mismatch offset, which the kit scales by 1/sqrt(m) to the spread of its fingers' average, in place of one a finger. The core's own configuration still judges Magic's netlist as written.

## Self-test bench

- **The threshold search stalled at ff_cold.** In CI the thirteenth bisection run at ff_cold stopped with "timestep too small" at node x, 105.6 ns in, at the third compare, with VTH within 0.1 mV of det and the latch near balance. The search now runs with Gear, as the RF-off sequence does, and the same search on the same netlist then finds V_flip at 0.6134 V.
- **The gain fault ran out of time.** The planted low-band degeneration fault fails the row `selftest`, so its check reran the function bench at all four corners one at a time, and in CI it stopped unfinished after 60 minutes. The function bench ran its four sequences in one deck. They are now two benches that share benches/selftest_bench.inc: `function` (tone gains, RF off, both tones) and `function_single` (each tone alone, row `selftest_single`). Each simulates about half the RF span, so the fault check reruns only the first, and the two run side by side in the main run.
- **KLU does not shorten the function bench.** Device evaluation takes about 90 percent of the transient time (1118 equations, 3 Newton iterations a step). KLU in place of the sparse solver saved 4 percent on the first 200 ns with both tones (scratch runs at tt, 2026-12-23), so the benches keep the default solver.
- **The threshold search stalled again with mismatch.** In `make selftest-mismatch`, ss_cold sample 7 stopped in the fourth bisection run with "timestep too small" at node x, 105.8 ns in (both self-test benches, since they share the search). That sample's latch offset is about 12 mV. On a copy of the run, Gear at reltol 1e-4 found V_flip at 0.7437 V, Gear with 20 ps steps 0.7440 V, and trapezoidal steps of 10 ps 0.7436 V, while trapezoidal steps of 100 ps read 0.7508 V. Gear at 100 ps is therefore accurate here, and the search now runs at reltol 1e-4.
- **A third stall in the threshold search.** In `make selftest-mismatch` on the schematic (2026-12-24, commit aed6dd7), ss_cold sample 5 stopped in the seventh bisection run with "timestep too small" at node lg_lo (the DC block's input plate, reached only through Lg1), 105.8 ns in, in both self-test benches. On copies of that run's deck, Gear at reltol 1e-4 with orders up to 3 (maxord=3) stalled the same way, while a gmin of 1e-11 S found V_flip at 0.74958 V and steps of 20 ps at most found 0.74952 V. The search now runs with a gmin of 1e-11 S and returns to the default 1e-12 S after it; the larger gmin took 102 s against 171 s for the capped step.
- **Two records wrote into one folder.** `make crossings` and `make selftest-mismatch`, started side by side, both ran the function bench into build/signoff/sweep_function, and signoff refused the second run ("another run is using"), so the crossing record had no self-test figure. Each record's runs now have a folder named after its make target.
- **Control vectors were lost across transients.** Loop variables first set after a `tran` lived in that run's plot and were gone after the next one. Every variable is created in the const plot before the first transient.
- **The self-test stalled only with the sequencer in the simulation.** With the sequencer acting through ngspice's co-simulation (d_cosim, Verilator), both self-test benches on the schematic at ss_hot and ff_cold had not finished after 60 minutes, twice, while tt and ss_cold took about 6 minutes. With the same sequence driven by the tester's sources (PWL enables, a pulse clock and a PWL threshold, each through 50 ohm with 80 ps edges), the function bench took about 197 s at tt, ss_hot and ff_cold alike (`signoff sim signoff/wadband.toml function --corner X -j 1`, 2026-12-24). So the stall comes with the co-simulation and not with the circuit, and the benches keep the tester's sources until the sequencer's co-simulation is built again.
- **Icarus runs its image once in a process.** The self-test benches now run rtl/selftest.sv in Icarus through d_cosim. A second `tran` in the same ngspice process, with or without `reset`, starts the image again, and Icarus refuses it ("This VVP simulation has already run and can not be reused"), so every sequencer output stays at 0 with no more than a warning. The idle search and every sequence are therefore one transient. It stops 2 ns after each search read (`stop when time > T`), the tester alters VTH, and `resume` carries on with the sequencer still running. ngspice keeps the first run's method and step limit through a resume, so the whole transient takes trapezoidal steps of 20 ps, and the search no longer uses Gear with reltol 1e-4 and gmin 1e-11. Those settings mended stalls with 100 ps steps in two mismatch samples at ss_cold, where trapezoidal steps of 10 ps and Gear steps of 20 ps at most also found V_flip. `make selftest-mismatch` has not been rerun with this bench. The tone gains need 5 ps steps and no sequencer, so they run first in a circuit without it (`alterparam sequencer = 0` and `reset`, read by the `.if` in the bench), and the sequencer's circuit is built afterwards. ngspice also cuts trtol from 7 to 1 in any deck with XSPICE parts, which `set xtrtol=7` undoes. With this bench both benches finished at tt, ss_hot, ff_cold and ss_cold on the extracted core with no wrong decision and a margin of at least 5.07 mV (function_single at ss_hot, where the 2.14 GHz tone alone shifts det by 14.57 mV). We did not reproduce the Verilator stall, since Verilator is no longer used. Each corner ran in its own `signoff sim ... -j 1` call, three at a time, on a machine shared with other jobs (load average 5, rising to 27 on 8 cores):

| Bench | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| function | 736 s | 855 s | 741 s | 899 s |
| function_single | 742 s | 682 s | 748 s | 744 s |

The benches with the tester's sources took 464 s (function) and 537 s (function_single) at tt on the same machine shortly before, at a load average near 5, so the two sets do not compare exactly. The single transient is 3.1 us of 20 ps steps, where the search used to take 100 ps Gear steps, and the 100 MHz tester clock adds four breakpoints every 10 ns. We have not measured the share of each.

The search then read the second of two compares a setting. Since DEC returns to zero in every reset and the latch keeps only 0.02 mV of the decision before (latch_memory), it now reads one compare a setting, which shortens the transient from 3.1 to 2.6 us. At tt, four runs side by side at a load average near 4 (`signoff sim ... --corner tt -j 1`, 2026-12-25, on the working tree that was committed as 4b8d471), the function bench took 461 s against 524 s with two compares and function_single 437 s against 491 s; V_flip stayed at 0.63764 V, the smallest margin moved from 9.504 to 9.502 mV (function) and from 9.418 to 9.416 mV (function_single), and both planted self-test faults still failed the row (latch_no_regeneration 6 wrong step results, lo_degeneration_tenfold 1, on patched copies).

- **The gain fault's reruns ran one after another.** signoff gives each planted fault cores divided by the number of faults for its reruns. With the fifth fault (hi_gate_coil_tenfold) and -j 8 that share fell from two cores to one, and `lo_degeneration_tenfold` ran its four function runs back to back: the fault phase took 1258 s in CI of commit 396c16c and 1367 s in CI of commit 69f73c4, against 481 s in the last run with four faults. `make signoff` now passes -j 20, four cores a fault, so the four runs go at once; ngspice runs have one thread each, and the spec phase's runs share the eight cores.
- **A looser step limit moved the self-test's calibration.** The transient benches take at most 20 ps a step even where no tone runs (the threshold search, and the RF-off sequence of the function bench, 1.6 of its 2.6 us), so a step limit set by the truncation error alone could shorten CI. On copies of the function bench's deck at tt (extracted core, 2026-12-25, the benches and netlist of commit 286bce2), a limit of 60 ps took 526 s and 100 ps 498 s, side by side with two other runs, against 674 s at 20 ps beside seven other runs (so the times do not compare exactly), but V_flip moved from 0.63764 V to 0.63917 V and 0.63825 V, and the shift with both tones from 41.31 to 40.07 mV: the latch's regeneration and the tones are then sampled by the error control, and the calibration moves by up to 1.5 mV. On the det bench at tt, 100 ps took 128 s against 160 s and moved the 2.14 GHz step from 117.8 to 120.1 mV and the 5.25 GHz step from 130.6 to 126.8 mV. The benches keep 20 ps.

## Model and measurement

- **20 ps steps warp the model's resonances.** On the model, trapezoidal steps of 20 ps at 5.25 GHz moved the resonances by about 4 percent, and the detector's fall at -30 dBm read 11.9 mV in place of 22.2 mV (22.3 mV at 1 ps). The model's records run at 2 ps. The model bench keeps 20 ps for the detector block's law, to stay near a quarter of a minute a corner; against 1 ps that reads the fall at 0.1 V about 3 percent low at 2.14 GHz and 8 percent low at 5.25 GHz.
- **A log sweep read S21 low.** An `ac dec 50` sweep interpolated at a band centre read S21 0.32 dB low, so the model bench uses a linear 10 MHz grid that holds both centres.
- **The detector staircase did not settle.** Falling levels recover at the slew of the detector's source, and at ss_cold its tail (about 23 ns) missed the 1 percent check in 100 ns. The staircase rises only, with 150 ns a level.
- **A least-squares fit lost the capacitance.** Fitting X = omega L - 1/(omega C) with columns 1e20 apart dropped C. The columns are scaled to the window's centre.
- **The model rows read the model where it was fitted.** Each gm and the follower's gain were set exactly at 2.14 and 5.25 GHz, and model_lo and model_hi compared S21 at the same two points, so the rows showed only the load fit's residual (0.18 and 0.08 dB at tt) and no slip could move them. The gains are now fitted by least squares across both bands, and the compiled model is compared with the transistors at every point of both bands (model_band_lo 0.018 dB and model_band_hi 0.071 dB at tt, `signoff sim signoff/wadband.toml model --corner tt`, 2026-12-25). A zero and a pole together in the follower left the fit without a unique answer, and least_squares ran out of evaluations; the follower now takes a zero or a pole, whichever fits better (a pole of 2.7 ps at tt, within 0.003 dB).
- **The fit failed on the schematic core.** The model bench on the schematic (`--schematic`) stopped at tt and ss_hot with a singular matrix in the Levenberg-Marquardt step, and once that was mended the model refused the fit at tt because r_p, the loss of the 5.25 GHz shunt coil, had drifted to zero (`Parameter r_p is out of bounds`). On the schematic the fit cannot see r_p, so its column of the Jacobian vanishes. The step now scales a zero diagonal entry by a small floor, and each parameter stays within a factor of 1e10 of its start. The model rows then read 0.29 and 0.05 dB at tt on the schematic (`signoff sim signoff/wadband.toml model --corner tt,ff_cold --schematic`, 2026-12-24, commit 91567f8).
- **A numpy warning became a figure.** signoff reads `name = value` lines from a command bench's standard error too, and a numpy overflow warning was read as a figure named "trial". The fit now rejects non-finite trial steps and silences the warning inside the fit.
- **Per-device noise needs a summary count.** ngspice's `noise` keeps each generator's contribution only when it is given a points-per-summary argument. With it, the kit's OSDI transistors and rppd resistors each appear, and their sum matches the total output noise within 1e-6. Changing M2's noise with `altermod` was silently ignored, so M2's share of F_add comes from its generators and not from an on and off pair of runs.
- **The gain peak is not the input resonance.** The measurement's first known-case test expected the S21 peak of a series-matched stage at its input resonance, and it sat 4 to 6 percent lower, because |Gm| carries a 1/omega factor. The test states the peak (2.05 and 4.92 GHz), and `band_centre` is documented as the gain peak.
- **Simulator files are generated, not committed.** The measurement's known-case inputs (raw files in binary and ASCII, printed and wrdata tables, and the broken ones) are written by the test session from the stage's equations into a temporary folder (tests/known_cases.py), so no waveform-format file is committed.
