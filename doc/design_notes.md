# Design notes

Short notes on what failed during design, why, and what we changed. Figures come from `signoff sim signoff/wadband.toml BENCH --corner tt` unless a note names another run.

## Latch

- **Hysteresis from the SR latch.** The StrongARM outputs first drove the NAND inputs directly. The NAND input charge depends on the held state, which gave about 5 mV of hysteresis, so +5 and +2 mV compares after a low decision came out wrong. We put two equal inverters on each StrongARM output ahead of the NAND latch.
- **Kickback onto det.** The input pair's channel charge forms as the tail falls, and it kicked a 2 pF det node by 12.5 mV (25 fC) at 0.85 V. We added a MOS capacitor on each input at 7/8 of the pair's size, driven in antiphase, which leaves +0.6 to -0.8 mV after the compare from 0.45 to 0.85 V.
- **Compensation released early.** Driving the compensation capacitors from the main clock released their charge about 50 ps before the pair's, a 10.7 mV spike at 0.85 V. They now have their own slower driver (PMOS 3u), and the peak is 2.9 mV.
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
- **Noise source temperature.** ngspice 45 takes a resistor's instance `temp` as an offset of 27 C in `.noise`, so `temp=16.85` put the sources at 317 K. The noise benches give `temp=-10.15` and check the source at 290 K in every run from a calibration resistor, and stop with an error if it is off by more than 0.5 K.

## Low-noise input

- **The low-pass HI match does not break the penalty.** The HI branch's band-pass network was swapped back to a low-pass L-section (Cp and Lp exchanged) as a planted fault aimed at the penalty row. At tt the penalty rose only from 0.23 dB to 0.40 dB (0.39 dB at ss_hot, nf_lo with the patch applied to a copy), with the idle-source part of F_add growing from 0.004 to 0.079. M1's small total gate capacitance (0.45 pF at gm1 47 mS) keeps every F_add term low, so a source noise that the band-pass network was meant to shield is not enough to exceed 1.0 dB. Other plausible slips (a 200 ohm gate feed on M2, a tiny Ls2, twice the M2 current) stayed under 0.4 dB too. The fault is held instead by the project's row `hi_rejection` (LO minus HI branch gain at 2.14 GHz, 15 dB or more), which it takes from 24.6 dB to 11.0 dB. Its patch keeps every instance name, because the noise bench silences the idle coils by name and a renamed coil would crash the bench instead of failing a row.

## Enables

- **Slow LO recovery after EN_LO rises.** When EN_LO is low, the mirror pulls M1's gate to ground, and when it rises again the gate returns through its 20 kohm feed against the 5 pF DC block and the gate capacitance, a time constant of about 110 ns. The function bench compares 110, 150 and 190 ns after each step starts, so at ss_cold the first two compares of the BOTH step after the HI-only step decided 0 with the LO tone on, and at ss_hot the first one did (sign-off run of 2026-12-23 on the schematic). The step at tt passed with 3.7 mV of margin. A 2 pF block with a 16 nH Lg1 and a 10 kohm feed settles five times faster but costs 0.28 dB of NF at 2.14 GHz (2.17 dB to 2.45 dB at tt), and a 2 pF block with the 20 kohm feed costs 0.16 dB for twice the speed (sp and nf_lo at tt on a copy with those changes). The choice is left to the corner closure, where the sequencer's SETTLE is set, and the row stands open.
