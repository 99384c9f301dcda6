# wadband

wadband is a concurrent dual-band low-noise amplifier hard macro on IHP SG13G2, built from sg13_lv devices at 1.2 V. A 2.14 GHz input and a 5.25 GHz input each drive their own inductively degenerated common-source device. The two devices share one common-gate cascode and one dual-resonant load, and a source follower drives the single 50 ohm output, so both bands are amplified at once. The 5.25 GHz input has a band-pass network (series MIM, shunt coil, series gate coil), which keeps that branch's own source noise out of the 2.14 GHz band. For production test, a square-law detector on the load node and a StrongARM latch compare the amplified level against a threshold pin, so a DC tester can screen each band's gain.

This is the first cut at transistor level. It is simulated at every corner on the schematic. The core is not drawn yet, and the self-test sequencer and the behavioural model are not built yet (see Open items).

## Block diagram

```
                         VDD
                          |
             L1 || C1, L2 + C2 (dual resonance)
                          |
                         out -------- source follower -- MIM -- RFOUT (50 ohm)
                          |      |
                         M3      +-- MIM -- detector -- det -- StrongARM latch -- DEC
                  (shared cascode)                              |       |
                          |                                    VTH     CLK
                  +-------+-------+
  RFIN_LO -- Lg1 -- M1           M2 -- Lg2 -- shunt Lp, series Cp -- RFIN_HI
                    |             |
                   Ls1           Ls2

  bias: constant-gm reference (rppd), mirror to M1 (EN_LO), mirror to M2 (EN_HI),
        sink bias for the follower and the detector
```

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN_LO | RF input | 2.14 GHz, 50 ohm, DC blocked on chip |
| RFIN_HI | RF input | 5.25 GHz, 50 ohm, DC blocked on chip |
| RFOUT | RF output | both bands into 50 ohm, AC coupled |
| EN_LO, EN_HI | CMOS input | band enables, both high for concurrent operation, weak pull-down |
| VTH | analog input | detector threshold, 0.45 to 0.85 V |
| CLK | CMOS input | latch clock, compares on the rising edge, 25 MHz or less |
| DEC | CMOS output | high when RF power pulls the detector below VTH |

The self-test power is -20 dBm into each driven input. The tester finds the idle detector level through the latch with RF off, then sets VTH below it by half the expected step.

## Results

Figures come from `signoff run signoff/wadband.toml` on 2026-12-23 (verdict SIGNOFF OPEN, every figure from the schematic), with the tt value from each bench's run at tt and the worst value over the four corners from the same run. The detector rows take 8 mismatch samples at each corner, and their figures are the least sample.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| S21 at 2.14 GHz (s21_lo) | 8 dB min | 16.97 dB | 13.06 dB, ss_cold |
| S21 at 5.25 GHz (s21_hi) | 8 dB min | 16.08 dB | 14.19 dB, ss_cold |
| NF at 2.14 GHz, concurrent (nf_lo) | 5.0 dB max | 2.17 dB | 2.66 dB, ss_hot |
| NF at 5.25 GHz, concurrent (nf_hi) | 5.5 dB max | 3.73 dB | 4.46 dB, ss_hot |
| S11 at 2.14 GHz (s11_lo) | -7 dB max | -14.57 dB | -14.31 dB, ss_hot |
| S11 at 5.25 GHz (s11_hi) | -7 dB max | -13.70 dB | -10.85 dB, ss_cold |
| NF penalty at 2.14 GHz (penalty) | 1.0 dB max | 0.23 dB | 0.25 dB, ss_hot |
| detector step at 2.14 GHz (det_lo) | 20 mV min | 171.8 mV | 106.3 mV, ss_hot |
| detector step at 5.25 GHz (det_hi) | 20 mV min | 173.7 mV | 140.4 mV, ss_hot |
| total power (power) | 30 mW max | 20.08 mW | tt only |
| tone gain, both tones at once (function_tt, function) | 8 dB min | 15.97 dB | 12.98 dB, ss_cold |
| self-test wrong decisions (selftest) | 0 max | 0 | 2, ss_cold (open) |
| least mu, 0.1 to 20 GHz (stability) | 1.0 min | 1.023 | 1.017, ff_cold |
| start-up time (startup) | 2 us max | 0 us | 0.28 us, ss_cold |
| model agreement (model_lo, model_hi) | 1.0 dB max | not built | |
| sequencer bench and reset (logic, reset) | 0 max | not built | |
| sequencer flow (routed, slack) | 0 violations, 0 ns slack | not built | |
| IIP3 at 2.14 GHz (iip3_lo, stretch) | -10 dBm min | -6.16 dBm | -7.72 dBm, ss_hot |
| NF at 2.14 GHz (nf_lo_stretch, stretch) | 4.0 dB max | 2.17 dB | 2.66 dB, ss_hot |

The project adds rows of its own, from the plan's budgets and its review.

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| LO minus HI branch gain at 2.14 GHz (hi_rejection) | 15 dB min | 24.63 dB | 24.10 dB, ss_cold |
| M2 current ratio, selectable over concurrent (selectable_m2_off) | within 0.01 of 0 | 4.8e-7 | 6.4e-7, ss_hot |
| M1 current ratio, selectable over concurrent (selectable_m1_on) | 0.9 to 1.1 | 1.026 | 1.031, ss_hot |
| compression at -22 dBm, 2.14 GHz (compress_lo) | 1.0 dB max | 0.21 dB | 0.30 dB, ss_hot |
| compression at -22 dBm, 5.25 GHz (compress_hi) | 1.0 dB max | 0.14 dB | 0.21 dB, ss_hot |
| loaded Q of the 2.14 GHz load peak (loaded_q_lo) | 5 max | 4.46 | 4.46, tt |
| loaded Q of the 5.25 GHz load peak (loaded_q_hi) | 5 max | 3.34 | 3.71, ss_cold |
| buffer gain into 50 ohm, 2.14 and 5.25 GHz (buffer_loss_lo, buffer_loss_hi) | -4 dB min | -3.45 and -3.40 dB | tt only |
| latch wrong decisions (latch_decisions) | 0 max | 0 | 0 at every corner |
| load coil Q at 2.14 and 5.25 GHz (coil_q_lo, coil_q_hi) | 9.5 to 10.5 | 10 and 10 | tt only |

In the same run at tt, M1 carries 4.93 mA (gm 46.6 mS) and M2 2.95 mA (lna_block). F_add at 2.14 GHz is 0.083, of which the idle source gives 0.003, the idle coils 0.041 and the idle device 0.039 (nf_lo). The self-test row stands open because M1's gate bias returns with a time constant of about 110 ns after EN_LO rises, which the bench's 110 ns of settling does not cover at ss_cold and ss_hot (see the design notes, section Enables). The load's upper peak sits at 4.98 GHz (lna_block), 5 percent under the band.

## Use

```
make sim     # the whole macro in transient at tt (the function bench)
make test    # the project's tests, then signoff run on each configuration in signoff/
```

`make blocks` brings up the LNA, the buffer with the detector, and the latch on their own benches at tt. A single bench at one corner runs with `signoff sim signoff/wadband.toml BENCH --corner tt`.

The project needs `signoff`, the machine's sign-off command, which judges every row of `signoff/wadband.toml` against the specification's locked limits in `signoff/wadband.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under `PDK_ROOT`, GNU make, patch and Python 3 with venv (pytest is installed into `build/venv`). `.ci/run` installs the Debian packages, prints the open items and runs `make test`.

## Run time

The sign-off run above took 6.0 minutes on 8 cores (41.7 CPU minutes), with signoff running benches side by side. Each bench's time at one corner, as seen in that run, is below. Under that load a bench runs somewhat slower than alone. CI (`.ci/run` on a fresh clone with an empty HOME, on 2026-12-23) took 6.5 minutes, 43.4 CPU minutes.

| Bench | Analysis | Time per corner |
|---|---|---|
| sp | .sp, three ports | 1 s |
| nf_lo | .noise, five runs | 1 s |
| nf_hi | .noise | under 1 s |
| stab | .sp, 0.1 to 20 GHz | under 1 s |
| startup | tran, VDD ramp | 1 s |
| det | tran, two bands | 45 s a sample (8 samples) |
| power | tran | 8 s |
| function | tran, 125 ns of tones and 2.56 us of self-test | 164 s (179 s at most) |
| iip3 | tran, two tones | 28 s |
| compress | tran, four runs | 50 s |
| lna_block, buffer_block, latch_block, coil | block bring-up | 1 s, 21 s, 15 s, 1 s |

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, with its reason and measured figure. CI prints it. The design failures met so far, with cause and fix, are in the design notes, and the review of the plan in the design review, both under doc/.

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: bias, core, lna, buffer, detector, latch, and the macro wadband |
| models/coil.spice | lumped coils with Q = 10 at their band, and the load coil with Q = 10 at both bands |
| benches/ | ngspice decks, one for each bench of the sign-off configuration |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| tests/ | netlist rules (pytest), planted cases and planted circuit faults |
| doc/ | design review and design notes |
