# wadband

wadband is a concurrent dual-band low-noise amplifier hard macro on IHP SG13G2, built from sg13_lv devices at 1.2 V. A 2.14 GHz input and a 5.25 GHz input each drive their own inductively degenerated common-source device. The two devices share one common-gate cascode and one dual-resonant load, and a source follower drives the single 50 ohm output, so both bands are amplified at once. The 5.25 GHz input has a band-pass network (series MIM, shunt coil, series gate coil), which keeps that branch's own source noise out of the 2.14 GHz band. For production test, a square-law detector on the load node and a StrongARM latch compare the amplified level against a threshold pin, so a DC tester can screen each band's gain.

Every block is at transistor level. The core (M1, M2, the shared cascode M3, the bias and their MIM and resistor parts) is drawn by layout/core.py (`make layout`, a klayout.db script that places the kit's PCells), and every row of the macro is judged on the core's capacitance extraction at the four corners, with mismatch samples where matching matters; the buffer, detector and latch are judged on their schematics. A behavioural model in Verilog-A is fitted to the transistors at every corner with the project's own measurement of F_add and branch gain (section Model and measurement). The self-test sequencer is synthesisable SystemVerilog (rtl/selftest.sv), taken through the kit's stock OpenROAD flow, and it runs in Icarus inside the self-test benches. The datasheet is not built yet (see Open items).

![The drawn core](doc/core_layout.png)

The drawn core (doc/core_layout.png, written by `make plot` with layout/plot_core.py from build/gds/core.gds) is 78588 um2. `signoff run signoff/core.toml` passes its DRC (the kit's KLayout deck), LVS (Magic and Netgen), capacitance extraction, the core's NF row and its planted layout fault `layout_reference_gate` (the LO reference's gate wired to M1's gate, caught by LVS). The macro's benches simulate Magic's extraction with each set of identical parallel fingers written as one instance with m (`make extracted`, scripts/merge_fingers.py; the same circuit with 106 instances in place of 255, which halves every transient), which signoff matches against the schematic through the core's `extracted` key; the core's own configuration judges Magic's netlist as written (design notes, section Drawn core).

## Block diagram

```
                         VDD
                          |
             L1 || C1, L2 + C2 (dual resonance)
                          |
                         out -------- source follower -- MIM -- RFOUT (50 ohm)
                          |      |
                         M3      +-- MIM divider -- detector -- det -- StrongARM latch -- DEC
                  (shared cascode, gate on vg3)                         |       |
                          |                                            VTH     CLK
                  +-------+-------+
  RFIN_LO -- Lg1 -- M1           M2 -- Lg2 -- shunt Lp, series Cp -- RFIN_HI
                    |             |
                   Ls1           Ls2

  bias: constant-gm reference (rppd), mirror to M1 (EN_LO), mirror to M2 (EN_HI),
        gate precharge after each enable, sink bias for the follower and the detector,
        all off with both enables low; vg3 filtered from VDD; damped on-chip bypass
```

## Pins

| Pin | Kind | Use |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| RFIN_LO | RF input | 2.14 GHz, 50 ohm, DC blocked on chip |
| RFIN_HI | RF input | 5.25 GHz, 50 ohm, DC blocked on chip |
| RFOUT | RF output | both bands into 50 ohm, AC coupled |
| EN_LO, EN_HI | CMOS input | band enables, both high for concurrent operation, weak pull-down; both low (or open) is standby |
| VTH | analog input | detector threshold, 0.45 to 0.85 V |
| CLK | CMOS input | latch clock, compares on the rising edge, 25 MHz or less |
| DEC | CMOS output | high while CLK is high after a compare that found the detector below VTH, low while CLK is low |

## Operating figures

All from the sign-off run named under Results, on the extracted core, unless another run is named.

- **Enable time.** EN_LO rising (EN_HI high) brings the 2.14 GHz gain within 0.5 dB of settled in 30.4 ns at tt and 37.8 ns at most (ss_hot), and EN_HI rising (EN_LO high) the 5.25 GHz gain in 27.6 ns at tt and 35.2 ns at most. From standby, EN_LO rising takes 54.7 ns at tt and 67.8 ns at most. In the self-test's step from LO to HI, where EN_HI rises as EN_LO falls, the 5.25 GHz gain settles in 27.6 ns at tt and 35.2 ns at most, and from standby EN_HI rising takes 50.4 ns at tt and 67.5 ns at most (bench enable, rows enable_lo, enable_hi, wake_lo, lo_to_hi and wake_hi). The enable bench reads each figure on windows of four periods at 2.14 GHz and ten at 5.25 GHz, so it resolves 1.9 ns. While a band is off its DC block stays charged and only its gate is held low, and a precharge gate shorts the gate feed for about 30 ns after the enable rises.
- **Standby.** With both enables low or open the macro draws 0.23 uA at tt and 0.59 uA at ss_hot (open_enables, rows standby and supply_both_open).
- **Largest input power.** The load node sits at VDD and is the follower's gate and M3's drain, so its peak against VSS is held to the 1.6 V that the kit's model card sets for every terminal pair of the sg13_lv devices (the SG13G2 Process Specification, sections 2.1 and 2.2, rates VGS at 1.65 V at 125 C). That bound is reached at -20.8 dBm into RFIN_LO alone, -21.1 dBm into RFIN_HI alone and -26.9 dBm into each input with both driven, all at ff_cold, and at -17.3, -17.9 and -23.6 dBm at tt (large_signal, extrapolated from the linear node gain). With both test tones at -30 dBm the node peaks at 1.50 V at ff_cold (row test_node_peak).
- **Output match and disabled inputs.** RFOUT is a source follower behind a MIM, not matched to 50 ohm: its return loss is 3.6 dB at 2.14 GHz and 4.4 dB at 5.25 GHz at tt, and 3.1 and 3.6 dB at ff_cold. A disabled band's input still reflects some power: with EN_HI low, S11 of RFIN_HI at 5.25 GHz is -22.0 dB at tt (-12.8 dB at ss_hot), and with EN_LO low, S11 of RFIN_LO at 2.14 GHz is -13.1 dB at tt (-12.1 dB at ss_hot). These come from the ports bench on the extracted core, which no row judges (`signoff sim signoff/wadband.toml ports --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-24, commit c14bdbe).

## Self-test

The test power is -30 dBm into each driven input. The detector sees 0.61 of the load node through a capacitive divider, and its gate takes 0.6 of its drain, which keeps it in its square law and inside the latch's 0.45 to 0.85 V range at that power at every corner (row test_det_level), and also at the crossing corners (the crossing runs record).

1. The tester finds the idle detector level through the latch: RF off, both bands on, the latch clock asked of the sequencer through cal, VTH bisected from 0.40 to 0.90 V over 13 settings, one compare each, in one transient, until DEC flips. The flip point V_flip carries the latch offset, so the offset cancels.
2. It sets VTH to V_flip - 9.5 mV and holds it there for the whole sequence.
3. It drives the test tones and steps LO (EN_LO high, EN_HI low), HI (the reverse) and BOTH (both high), 320 ns a step, with the latch clock at 25 MHz. Each step waits 150 ns, then makes one dummy compare and three judged compares. The step's result is the majority of the three. The 150 ns cover a band change while a band is already on, so that the detector is biased: the enable bench's slowest such transition takes 37.8 ns (enable_lo at ss_hot, section Results), and the function benches, whose tests begin from BOTH, read det after each step's change with no wrong decision. The LO step begun from HI alone is not yet a case of a bench (the open list). The 150 ns do not cover a wake from standby, which the sequencer waits out before the first step (below).

DEC returns to zero in every reset of the latch, so it is read while CLK is high. A compare that does not regenerate leaves DEC low, which reads as a fail in a step that expects a pass, and it can never repeat the decision before it.

The 9.5 mV below V_flip is the larger of the two limit-shift rows (7.5 mV for a 5.25 GHz band at the 8 dB S21 limit, limit_shift_hi, and 6.0 mV for a 2.14 GHz band, limit_shift_lo) plus a 2 mV guard. A band at 8 dB or less therefore reads 0 and the part is flagged. A band at the design's gain shifts det by 14.6 mV or more at every corner (function_single, the 2.14 GHz tone alone at ss_hot, in the CI run named under Results), so it reads 1 with at least 5.06 mV to spare. A band between the two may read either way, which is the price of the guard.

The function bench runs the sequence with RF off and with both tones, and function_single with each tone alone (rows selftest and selftest_single). Two planted faults must fail the self-test row. `lo_degeneration_tenfold` (Ls1 of 3.5 nH in place of 0.35 nH) takes the 2.14 GHz band under 8 dB, and `latch_no_regeneration` (the latch's tail device with its drain on a misspelt net) leaves every compare without a decision, so the threshold search finds no flip and the part is rejected. In both benches the sequencer below runs the steps (rtl/selftest.sv in Icarus through ngspice's d_cosim, built by `make cosim`), with its enables and latch clock on the macro's pins through 80 ps edges and 50 ohm, and the tester reads its result bits at done. The tester's part is the calibration, one DC level on VTH, the tones and a start pulse.

A test may also begin from standby, with both user enables low. In standby the detector's bias is off and det sits at VSS. After EN_LO rises, det climbs back on the detector's 25 uA source and stays more than 9.5 mV under its idle level for 173 ns at tt, 234 ns at ss_hot and 370 ns at ss_cold (scratch runs of the macro on the extracted core with EN_LO rising from the standby operating point, 2026-12-26, not a bench of the project). So a test whose start finds no band that has been on for the last 400 ns first turns the low band on and waits until it has been on that long (WAKE in the sequencer below), so that its first step begins 430 to 460 ns after EN_LO rises (440 ns in the benches) and its judged compares at least 620 ns after. Two more benches start the whole macro at its standby operating point and run the sequence from there: function_standby with both tones (row selftest_standby, which expects 111) and function_standby_hi with the 5.25 GHz tone alone, which is what a dead low band gives (row selftest_standby_hi, which expects 110). Since Icarus runs its image only once in a process and the test must start at the standby operating point, these two benches find V_flip first in a transient of their own without the sequencer, with both bands on, RF off and the tester clocking the latch on the slots that cal would give.

## Self-test sequencer

rtl/selftest.sv (module `selftest`) runs the three steps on chip. A rising edge on start (through two flip-flops) begins a test one clk cycle after the next latch_clk slot (every fourth clk edge, where latch_clk rises when it runs), once a band has been on for WAKE cycles (40, so 400 ns) without a break. The sequencer reads that through two flip-flops on EN_LO or EN_HI and a counter. A start that finds no band awake sets the first step's enables (EN_LO high, EN_HI low) at once and waits, so the first step of a test begun from standby begins 430 to 460 ns after EN_LO rises, and a test begun just after the user turned a band on waits out the rest of WAKE. Each step sets the enables, waits SETTLE cycles (14, so the dummy compare rises 150 ns into the step), fires the dummy compare and three judged compares 40 ns apart, and keeps the majority of the three in result. DEC is taken 10 ns after each judged rise, while the latch holds its decision, and passes two flip-flops first. A step takes 320 ns and a test 960 ns, after which done rises and stays high until the next start. Outside a test and its wake the user's enables pass straight through, in reset too. The latch clock runs only during a test and while the tester holds cal high for its threshold search. Otherwise latch_clk is held low, because a latch clocked at 25 MHz with both bands off drew 4.86 uA at tt and 12.57 uA at ff, 85 C, 1.08 V with wcs passives in the design review's run (finding 28), over the standby row's 10 uA. A latch_clk pulse is begun only on its slot and is always completed, so starting and stopping the clock makes no runt pulse.

| Pin | Direction | Use |
|---|---|---|
| clk | in | 100 MHz |
| rst_n | in | asynchronous reset, active low |
| start | in | a rising edge starts a test |
| cal | in | high while the tester's threshold search needs the latch clock, through two flip-flops |
| user_en_lo, user_en_hi | in | the user's enables, passed to en_lo and en_hi outside a test |
| dec | in | the macro's DEC |
| en_lo, en_hi | out | to EN_LO and EN_HI |
| latch_clk | out | to CLK, clk/4 (25 MHz) during a test or while cal is high, low otherwise |
| result[2:0] | out | bit 0 LO, bit 1 HI, bit 2 BOTH, 1 for a band that pulled det below VTH |
| done | out | high once a test has ended |

The `logic` bench (scripts/logic.py) runs two testbenches in Icarus. benches/logic/selftest_tb.sv checks the sequencer against a behavioural model of the macro's DEC response (good part, one band dead, one band near the threshold with split votes, DEC stuck high or low, a latch that never decides) and prints `failures`. It also checks that latch_clk stays low after reset with no test and cal low, runs on every slot while cal is high, stops once cal falls, and rises only on its slots. The model also holds det under VTH after a wake from standby, as the transistors do at ss_cold: det falls with a time constant of 1 us while both bands are off, and after a wake from the standby operating point it reads under VTH for 370 ns, or for the part of that time that the standby's length gives. Four tests begun after 5 us of standby (the 5.25 GHz tone alone, a dead low band with both tones, RF off, and a good part with both tones) count their failed checks apart as `wake_failures` (the project's row logic_wake). The testbench expects every test whose start finds no band that has been on for WAKE cycles to set EN_LO high and EN_HI low and to begin its first step only WAKE cycles after the band came on, rounded to the next slot. benches/logic/selftest_reset_tb.sv holds DEC unknown through and after reset, with cal low and then high, and prints `unknown_outputs`. The planted fault `majority_of_two` (the third judged compare left out of the vote) must fail the row logic. The `flow` bench (flow/run.py) takes the sequencer through the kit's stock OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5 percent derate in flow/selftest.sdc, and reads the routed violations and the worst slack from the flow's own reports.

## Model and measurement

model/wadband.va (module `wadband_model`, the macro's pins less VTH, CLK and DEC) describes the macro by its equations, with ddt() alone:

- the 2.14 GHz input as r_lo + s l_lo + 1/(s c_lo), and the 5.25 GHz input as its band-pass (series c_p, shunt l_p + r_p, then r_hi + s l_hi + 1/(s c_hi)); each branch drives gm times the voltage on its c into the load, scaled by its enable and by its gain ratio with the other band off (the shared cascode then carries one branch alone);
- the dual-resonant load g_load || s c_1 || (r_1 + s l_1) || (r_2 + s l_2 + 1/(s c_2)), and the follower as a_buf (1 + s tau_zero)/(1 + s tau_pole) behind r_o + s l_o + 1/(s c_o);
- noise at 2.14 GHz as white noise in series with RFIN_LO, f_own (F - 1 with the 5.25 GHz band off) plus f_add while EN_HI is high, in units of 4 k T0 Rs;
- the detector as det = v_idle - k_det m / sqrt(1 + m / m_sat), where m is the load voltage's mean square through a first-order filter of tau_det, with a soft floor at VSS.

`make model` builds it with OpenVAF into build/model/wadband.osdi, and CI builds it before `signoff run`. The `model` bench (benches/model.py, a command bench whose cells are core, buffer and detector) fits it at each corner, on the extracted core: the LNA with the buffer and detector in AC (each input, the load node and the output impedance from 0.5 to 10 GHz on a 10 MHz grid), .noise at 2.14 GHz (concurrent, with the idle branch's passives silent, and with the 5.25 GHz band off), and the detector block alone with a rising staircase of tones. It fits the input networks, the load and the output by least squares (scipy's least_squares), then the follower's gain and each gm by least squares across 2110 to 2170 MHz and 5150 to 5350 MHz, and takes F_add and the detector law from the measurement package. It then simulates the model with .sp at every 10 MHz point of both bands and with .noise in the same bench, and prints s21_err_lo_db and s21_err_hi_db at the centres (rows model_lo and model_hi), model_band_lo_db and model_band_hi_db, the worst S21 difference across each band, concurrent (the project's rows model_band_lo and model_band_hi, at most 1 dB), model_equations_db (the compiled model against its fitted equations), the fitted gains, F_add, the detector law and each fit's error. The planted fault `model_load_loss_slip` (the first load branch's loss divided by r_2 in place of r_1 in model/wadband.va) must fail model_band_lo. The project's row fadd_lo holds F_add over the selectable F to 0.259, the most that the 1 dB penalty allows, and the planted fault `hi_gate_coil_tenfold` (Lg2 of 30 nH in place of 3 nH) must fail it. In the CI run named under Results, the model's S21 lay within 0.027 dB of the transistors' across the 2.14 GHz band and within 0.071 dB across the 5.25 GHz band at every corner (within 0.002 dB at the two centres), F_add over the selectable F was 0.049 to 0.066, the slip took model_band_lo to 3.24 to 4.61 dB, and hi_gate_coil_tenfold took fadd_lo to 0.91 to 1.12. With the gains fitted at the centres alone (CI of commit 4b8d471), the centre rows read up to 0.19 dB at 2.14 GHz and 0.10 dB at 5.25 GHz.

The measurement is a small package, python/wadband/ (measure.py and spice.py), installed into build/venv from python/pyproject.toml. It reads what ngspice writes (raw files in binary or ASCII, `print` and `wrdata` tables) and returns each figure with its unit: branch gain in dB, F_add from each generator's part of one noise run or from a run with the idle branch's sources silent, the noise factor, a band's gain peak, and the worst of several figures. A missing file, an empty or truncated one, a garbled line, a missing vector, a frequency outside the data or a noise difference below zero raises MeasurementError. Its tests (tests/test_measure.py, tests/test_spice_readers.py) read inputs that tests/cases/make_known_case.py writes from the series-matched stage's equations: gm = 50 mS with Cgs = 300 fF (fT 26.5 GHz, driven at 2.14 GHz) and 150 fF (fT 53 GHz, idle), whose branch gains (21.865 and 20.091 dB) and F_add at 2.14 GHz (0.2212) the test works out itself, plus unequal figures in both orders wherever a worst or a band is picked, and broken inputs that must fail. tests/test_model_fit.py checks the bench's fits on known networks.

## Results

Every row of the specification and every row that the project adds is in the table. The figures come from the sign-off run of CI (`.ci/run`) on a clean clone of commit 8aebf01 with an empty HOME (2026-12-26, verdict SIGNOFF PASS), on the extracted core. The tt column is the bench's run at tt (or the range of its mismatch samples there), and the worst figure is the one nearest the limit over the four corners and samples. The detector rows and the *_mismatch rows take 8 mismatch samples at each corner. The schematic columns of earlier tables came from runs before the latch's return-to-zero output and are left out.

On the extracted core every row is met at every corner. A test begun from standby read 110 with the 5.25 GHz tone alone, which a dead low band gives (selftest_standby_hi), and 111 with both tones (selftest_standby), at every corner, since the sequencer waits for the detector after a wake (section Self-test). The sequencer's rows are met: the logic bench found no failure in its 2038 checks, those of the tests begun from standby (logic_wake) among them, and no unknown output after reset, and the stock flow left no routing or antenna violation with a worst slack of 0.0903 ns (a hold path at the fast corner). The closest margins are limit_shift_hi (7.08 against 7.5 mV at ss_cold), limit_shift_lo (5.48 against 6.0 mV at ss_cold) and the 0.1 to 20 GHz stability factor (1.018 against 1.0 at ff_cold). With the sequencer acting in both function benches, whose tests begin with both bands on, and VTH held, the self-test made no wrong decision at any corner, and its smallest margin was 5.06 mV (ss_hot, the 2.14 GHz tone alone). The eight planted faults were each caught in the same run, on the extracted core: `hi_match_lowpass` by hi_rejection (10.4 to 10.7 dB), `enables_crossed` by selectable_m1_on and `hi_enable_dead` by selectable_m2_off (both with the layout patched as well and rebuilt by `make extracted`), `lo_degeneration_tenfold` by selftest (its 2.14 GHz tone gain 5.2 to 6.4 dB, one wrong step result at every corner), `latch_no_regeneration` by selftest (no flip in the threshold search, so the part is rejected, 6 wrong step results at every corner), `hi_gate_coil_tenfold` by fadd_lo (F_add over the selectable F 0.91 to 1.12), `model_load_loss_slip` by model_band_lo (3.24 to 4.61 dB), and `majority_of_two` by logic (6 failed checks).

<!-- results table: written by scripts/results_table.py, do not edit by hand -->
Figures from the sign-off run of CI (`.ci/run`) on a clean clone of commit 8aebf01 with an empty HOME (2026-12-26, verdict SIGNOFF PASS).

| Row | Limit | tt | Worst | Where | Met |
|---|---|---|---|---|---|
| S21 at 2.14 GHz, both bands enabled (s21_lo) | 8 dB min | 15.62 dB | 13.23 dB | ss_cold | yes |
| S21 at 5.25 GHz, both bands enabled (s21_hi) | 8 dB min | 16.32 dB | 15.36 dB | ss_cold | yes |
| NF at 2.14 GHz, both bands enabled, both inputs in 50 ohm, from .noise (nf_lo) | 5 dB max | 2.046 dB | 2.506 dB | ss_hot | yes |
| NF at 5.25 GHz, both bands enabled, both inputs in 50 ohm, from .noise (nf_hi) | 5.5 dB max | 3.7 dB | 4.344 dB | ss_hot | yes |
| S11 of RFIN_LO at 2.14 GHz (s11_lo) | -7 dB max | -13.45 dB | -12.32 dB | ss_cold | yes |
| S11 of RFIN_HI at 5.25 GHz (s11_hi) | -7 dB max | -12.81 dB | -11.61 dB | ss_cold | yes |
| NF at 2.14 GHz, concurrent minus selectable, from .noise (penalty) | 1 dB max | 0.2175 dB | 0.2509 dB | ss_hot | yes |
| detector change from -30 to -20 dBm at 2.14 GHz, with mismatch (det_lo) | 20 mV min | 114.1 to 120.2 mV | 84.08 mV | ss_cold sample 1 | yes |
| detector change from -30 to -20 dBm at 5.25 GHz, with mismatch (det_hi) | 20 mV min | 127.7 to 134.5 mV | 117.4 mV | ss_hot sample 2 | yes |
| total supply power, both bands enabled, latch clocked (power) | 30 mW max | 20.54 mW | 20.54 mW | tt | yes |
| whole macro in transient, both tones at once, smaller tone gain (function_tt) | 8 dB min | 15.57 dB | 15.57 dB | tt | yes |
| whole macro in transient, both tones at once, smaller tone gain (function) | 8 dB min | 15.57 dB | 13.15 dB | ss_cold | yes |
| wrong latch decisions over the low, high and both steps, with and without RF (selftest) | 0 decisions max | 0 decisions | 0 decisions | tt | yes |
| least mu factor from 0.1 to 20 GHz, each input to RFOUT (stability) | 1  min | 1.024 | 1.018 | ff_cold | yes |
| from VDD at 90 percent until the core draws half its typical current (startup) | 2 us max | 0 us | 0.05664 us | ss_cold | yes |
| model against transistors, S21 at 2.14 GHz, concurrent (model_lo) | 1 dB max | 0.001159 dB | 0.001975 dB | ss_cold | yes |
| model against transistors, S21 at 5.25 GHz, concurrent (model_hi) | 1 dB max | 5.347e-05 dB | 0.0002705 dB | ff_cold | yes |
| self-checking sequencer testbench around the model (logic) | 0 checks max | 0 checks | 0 checks | tt | yes |
| outputs unknown after reset, in Icarus (reset) | 0 outputs max | 0 outputs | 0 outputs | tt | yes |
| routing and antenna violations of the sequencer after the stock flow (routed) | 0 violations max | 0 violations | 0 violations | tt | yes |
| worst setup or hold slack at the slow and fast corners, 5 percent derate (slack) | 0 ns min | 0.0903 ns | 0.0903 ns | tt | yes |
| IIP3 at 2.14 GHz (iip3_lo, stretch) | -10 dBm min | -3.942 dBm | -6.754 dBm | ss_hot | yes |
| NF at 2.14 GHz, concurrent, from .noise (nf_lo_stretch, stretch) | 4 dB max | 2.046 dB | 2.506 dB | ss_hot | yes |
| wrong latch decisions over the low, high and both steps with the 2.14 GHz tone alone and with the 5.25 GHz tone alone (selftest_single) | 0 decisions max | 0 decisions | 0 decisions | tt | yes |
| wrong latch decisions over the low, high and both steps of a test begun at the standby operating point (both user enables low), both tones (selftest_standby) | 0 decisions max | 0 decisions | 0 decisions | tt | yes |
| wrong latch decisions over the low, high and both steps of a test begun at the standby operating point (both user enables low), the 5.25 GHz tone alone, which a dead low band gives (selftest_standby_hi) | 0 decisions max | 0 decisions | 0 decisions | tt | yes |
| EN_LO rising to the 2.14 GHz gain within 0.5 dB of settled, EN_HI high (enable_lo) | 50 ns max | 30.37 ns | 37.85 ns | ss_hot | yes |
| EN_HI rising to the 5.25 GHz gain within 0.5 dB of settled, EN_LO high (enable_hi) | 50 ns max | 27.55 ns | 35.17 ns | ss_hot | yes |
| EN_LO rising with EN_HI low, from standby to the 2.14 GHz gain within 0.5 dB of settled (wake_lo) | 100 ns max | 54.67 ns | 67.75 ns | ss_hot | yes |
| EN_HI rising as EN_LO falls, the self-test's step from LO to HI, to the 5.25 GHz gain within 0.5 dB of settled (lo_to_hi) | 50 ns max | 27.55 ns | 35.17 ns | ss_hot | yes |
| EN_HI rising with EN_LO low, from standby to the 5.25 GHz gain within 0.5 dB of settled (wake_hi) | 100 ns max | 50.41 ns | 67.55 ns | ss_cold | yes |
| gain at -32 dBm minus gain at -22 dBm into RFIN_LO at 2.14 GHz, both bands enabled (compress_lo) | 1 dB max | 0.126 dB | 0.2408 dB | ss_hot | yes |
| gain at -32 dBm minus gain at -22 dBm into RFIN_HI at 5.25 GHz, both bands enabled (compress_hi) | 1 dB max | 0.1392 dB | 0.237 dB | ss_hot | yes |
| load node peak against VSS with both tones at -30 dBm, bounded by the sg13_lv SOA of the follower gate and M3 drain (test_node_peak) | 1.6 V max | not run at tt | 1.496 V | ff_cold | yes |
| peak drain-source voltage of the shared cascode with both tones at -30 dBm (test_m3_vds) | 1.6 V max | not run at tt | 0.847 V | ff_cold | yes |
| detector level with both tones at -30 dBm and both bands on, inside the latch's input range (test_det_level) | 0.45 to 0.85 V | 0.5962 V | 0.5741 V | ff_cold | yes |
| detector shift of a 2.14 GHz band at the 8 dB S21 limit, tone at -30 dBm less the band's gain above 8 dB, low band alone (limit_shift_lo) | 6 mV max | 3.606 mV | 5.481 mV | ss_cold | yes |
| detector shift of a 5.25 GHz band at the 8 dB S21 limit, tone at -30 dBm less the band's gain above 8 dB, high band alone (limit_shift_hi) | 7.5 mV max | 4.843 mV | 7.075 mV | ss_cold | yes |
| gain from RFIN_LO minus gain from RFIN_HI, both at 2.14 GHz, both bands enabled (hi_rejection) | 15 dB min | 25.99 dB | 25.29 dB | ss_cold | yes |
| M2 current in the selectable noise run over its concurrent current (selectable_m2_off) | -0.01 to 0.01 | 1.116e-06 | 1.593e-06 | ss_hot | yes |
| M1 current in the selectable noise run over its concurrent current (selectable_m1_on) | 0.9 to 1.1 | 1.026 | 1.033 | ss_hot | yes |
| loaded Q of the load's 2.14 GHz peak, LNA loaded by the buffer and the detector (loaded_q_lo) | 5  max | 4.272 | 4.292 | ss_hot | yes |
| loaded Q of the load's 5.25 GHz peak, LNA loaded by the buffer and the detector (loaded_q_hi) | 5  max | 2.999 | 3.395 | ss_cold | yes |
| follower gain into 50 ohm at 2.14 GHz (buffer_loss_lo) | -4 dB min | -3.45 dB | -3.45 dB | tt | yes |
| follower gain into 50 ohm at 5.25 GHz (buffer_loss_hi) | -4 dB min | -3.395 dB | -3.395 dB | tt | yes |
| wrong latch decisions at 20, 5 and 2 mV either way across VTH, with VTH at 0.45, 0.6 and 0.85 V, no mismatch (latch_decisions) | 0 decisions max | 0 decisions | 0 decisions | tt | yes |
| Q of the load coil model at 2.14 GHz (coil_q_lo) | 9.5 to 10.5 | 10 | 10 | tt | yes |
| Q of the load coil model at 5.25 GHz (coil_q_hi) | 9.5 to 10.5 | 10 | 10 | tt | yes |
| M2 current with EN_HI left open and EN_LO high, over its current with both driven high (open_hi_m2_off) | -0.01 to 0.01 | 1.116e-06 | 1.593e-06 | ss_hot | yes |
| M1 current with EN_LO left open and EN_HI high, over its current with both driven high (open_lo_m1_off) | -0.01 to 0.01 | 1.665e-06 | 2.391e-06 | ss_hot | yes |
| least mu factor from 1 to 20 GHz, each input to RFOUT, VDD through 1 nH with 0.1 and 0.2 ohm (stability_above_1g) | 1  min | 1.464 | 1.338 | ff_cold | yes |
| RFOUT swing 20 to 30 ns after a 0.2 pC kick over the first swing, VDD through 1 nH and 0.1 ohm, both bands on (ring_down) | 0.1  max | 9.16e-08 | 2.161e-07 | ss_hot | yes |
| supply current with both enables driven low and CLK held low, which is how the sequencer leaves the latch clock outside a test and the threshold search (standby) | 10 uA max | 0.2338 uA | 0.5913 uA | ss_hot | yes |
| supply current with both enable pins left open (supply_both_open) | 10 uA max | 0.2338 uA | 0.5913 uA | ss_hot | yes |
| S21 at 2.14 GHz, both bands enabled, every mismatch sample (s21_lo_mismatch) | 8 dB min | 15.45 to 15.76 dB | 13.03 dB | ss_cold sample 1 | yes |
| S21 at 5.25 GHz, both bands enabled, every mismatch sample (s21_hi_mismatch) | 8 dB min | 16.13 to 16.55 dB | 15.04 dB | ss_cold sample 2 | yes |
| NF at 2.14 GHz, both bands enabled, from .noise, every mismatch sample (nf_lo_mismatch) | 5 dB max | 2.03 to 2.067 dB | 2.534 dB | ss_hot sample 7 | yes |
| latch switching point minus VTH at 0.6 V, with mismatch, which the tester's calibration through the latch takes up (latch_offset) | 25 mV max | not run at tt | 10.22 mV | tt, 3sigma of 8 samples | yes |
| switching point after a forced low decision minus that after a forced high one, with mismatch, which the calibration cannot cancel (latch_memory) | 2 mV max | 0 to 0.01953 mV | 0.01953 mV | tt sample 3 | yes |
| F_add at 2.14 GHz over the selectable F, both from .noise on the fitted blocks; 0.259 is 10^(1/10) - 1, the most that the 1 dB penalty limit of the specification allows (fadd_lo) | 0.259  max | 0.05711 | 0.06559 | ss_hot | yes |
| model against transistors, worst S21 difference from 2110 to 2170 MHz, concurrent (model_band_lo) | 1 dB max | 0.01824 dB | 0.02667 dB | ff_cold | yes |
| model against transistors, worst S21 difference from 5150 to 5350 MHz, concurrent (model_band_hi) | 1 dB max | 0.07055 dB | 0.07111 dB | ff_cold | yes |
| failed checks of the sequencer testbench's tests begun after 5 us of standby, det recovering as on the transistors at ss_cold (logic_wake) | 0 checks max | 0 checks | 0 checks | tt | yes |
<!-- end of results table -->
The coils and load capacitors were centred on the extraction of the drawn core, whose wiring adds more capacitance than the schematic's estimates, so on the schematic the input matches are weaker (S11 -9.3 dB at 2.14 GHz and -9.8 dB at 5.25 GHz at worst) than on the extracted core (-12.3 and -11.6 dB at worst; design notes, section Drawn core).

## Records outside CI

- **Crossings** (`make crossings`, the crossing runs record in doc/): the two self-test benches (function, function_single), the benches sp, ports, nf_lo, nf_hi, stab, ringdown, startup, open_enables (EN_LO, EN_HI and both left open), lna_block, buffer_block, latch_block, large_signal and enable, once each at ss with -20 C and 1.32 V, ss with bcs passives (-20 C, 1.08 V), ff with 85 C and 1.08 V with bcs and with wcs passives, and typical transistors with wcs and with bcs passives. The run at commit 89f11e1 (2026-12-24) met every row at all six, and the self-test made no wrong decision at any of them. The closest margins were standby at 8.0 uA against 10 uA and test_det_level at 0.457 V against 0.45 V (both ff, 85 C, 1.08 V), and s11_lo at -8.4 dB against -7 dB (ss, -20 C, bcs passives). The least detector shift of a band at the design's gain was 18.4 mV (2.14 GHz alone, ff, 85 C, 1.08 V, wcs passives).
- **Detector response on the model** (`make detector-record`, the detector response record in doc/): the detector's fall from idle for one tone from -40 to -10 dBm into each input, from the model fitted at each corner on the extracted core, at 2 ps steps. The run at commit 1c5837c (2026-12-24) read 21.6 mV at -30 dBm at 2.14 GHz and 26.1 mV at 5.25 GHz at tt, and 16.8 mV at 2.14 GHz at ss_hot, the least.
- **Self-test boundary on the model** (`make selftest-boundary`, the self-test boundary record in doc/): the band gain below which the self-test flags a part, from the model fitted at each corner, nominal and with 8 mismatch samples of the blocks. In the run at commit 1c5837c (2026-12-24) every single-band boundary lay between the 8 dB limit and the part's own S21 at every corner and in every sample (8.98 to 11.98 dB).
- **Self-test with mismatch** (`make selftest-mismatch`, the self-test with mismatch record in doc/): both self-test benches, nominal and with 8 mismatch samples, at tt and ss_cold, where the gain is least and the latch offset largest. The run at commit 89f11e1 (2026-12-24) made no wrong decision in any of its 36 runs. The latch offsets that the calibration took up reached -11.3 to 18.5 mV at ss_cold, and the smallest margin between det and VTH at a judged compare was 7.89 mV (ss_cold, each tone alone).

## Use

```
make sim                 # the whole macro in transient at tt (the function bench)
make blocks              # the LNA, the buffer with the detector, and the latch on their own benches at tt
make layout              # build/gds/core.gds from layout/core.py
make extracted           # Magic's extraction of the core, with parallel fingers written as m
make plot                # doc/core_layout.png from the GDS
make cosim               # build/cosim/selftest.vvp, the sequencer image that the self-test benches run in Icarus
make test                # the extracted core, the model, the sequencer image, the project's tests, then signoff run on each configuration in signoff/
make model               # build/model/wadband.osdi from model/wadband.va with OpenVAF
make crossings           # the crossing runs record, outside CI
make selftest-mismatch   # the self-test with mismatch record, outside CI
make detector-record     # the detector response on the model, outside CI
make selftest-boundary   # the self-test's pass and fail boundary on the model, outside CI
```

A single bench at one corner runs with `signoff sim signoff/wadband.toml BENCH --corner tt`. `python3 scripts/results_table.py --label "..." --schematic-run DIR --schematic-label "..."` rewrites the results table above from the last sign-off run and a run on the schematic.

The project needs `signoff`, the machine's sign-off command, which judges every row of `signoff/wadband.toml` against the specification's locked limits in `signoff/wadband.limits.toml`, and the core's own NF row in `signoff/core.toml` against `signoff/core.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with the kit's OSDI models, OpenVAF, the IHP SG13G2 kit under `PDK_ROOT`, KLayout, Magic and Netgen, Icarus Verilog 13, OpenROAD with Yosys and the stock flow in `FLOW_HOME`, GNU make, patch and Python 3 with venv (pytest, numpy, scipy and the project's package python/ are installed into `build/venv`). `.ci/run` installs the Debian packages, prints the open items, runs `make sim` on a clean checkout of its own beside `make test`, and fails if either fails.

## Run time

CI on a clean clone of commit d5889d7 with an empty HOME (2026-12-26, 10:26 to 11:02, 8 cores; verdicts SIGNOFF PASS for the core and for the macro) took 35.0 minutes: 1625 s for the macro's rows and 446 s for its eight planted faults, while `make sim` ran on its own clean checkout beside them. The det bench's 32 mismatch runs filled the 32 slots for the first 450 s, so the long transients (function, function_single, enable and the two benches from standby, at four corners each) began after them and shared the cores until about 1620 s, each taking 1030 to 1200 s. On the same host CI took 39.3 minutes for commit 8aebf01 (1879 s and 428 s) and 54.9 minutes for commit b02bc52 (2473 s and 767 s), and the CI run of commit c579ae9 that landed the benches from standby took 70.7 minutes. CI of commit 904ba15, without the benches from standby, took 23.4 minutes on the host of 2026-12-25 (1053 s and 306 s), and CI runs of nearly the same benches took 58.3 minutes for commit dbc8959 (2701 s and 721 s) and 45.0 minutes for commit 5eb94c2 on the hosts of earlier sessions, so CI's time depends on the host by more than two times, and the 30 minutes that CI is meant to stay under are not met on this host. `make signoff` passes -j 32, four cores for each of the eight faults, so the spec phase runs about four ngspice runs a core, and each long bench's time-out (45 and 60 minutes) allows for that; a CI of commit 68c2750 stopped red after 55.9 minutes when four runs passed the earlier time-outs of 15 and 20 minutes. Alone at tt, beside at most seven other runs, the function bench took 674 s, function_single 631 s, enable 635 s, large_signal 304 s, compress 301 s, a det sample 160 to 190 s and iip3 185 s of CPU (`signoff sim ... --corner tt --samples 0 -j 1`, 2026-12-25, the benches of commit 286bce2), so the detector's 32 mismatch runs, the self-test benches (also rerun at four corners for each of the two self-test faults) and the enable bench take most of the time. A looser step limit and KLU were tried and not kept (design notes, section Self-test bench). In the same CI, `signoff run signoff/core.toml` (DRC, LVS, extraction, the core's row and its layout fault) spent 21 s in its checks.

## Open items

`signoff/pending` lists every row and part that is not met or not built yet, with its reason and measured figure. CI prints it. The design failures met so far, with cause and fix, are in the design notes, and the reviews in the design review, both under doc/.

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: bias, core, lna, buffer, detector, latch, and the macro wadband |
| rtl/selftest.sv | the self-test sequencer in SystemVerilog |
| flow/ | the stock OpenROAD flow's configuration and SDC for the sequencer, and the script that runs it |
| model/wadband.va | the behavioural model in Verilog-A |
| python/wadband/ | the measurement of F_add and branch gain from ngspice output, as a package |
| models/coil.spice | lumped coils with Q = 10 at their band, and the load coil with Q = 10 at both bands |
| benches/ | ngspice decks, one for each bench of the sign-off configuration; the four self-test decks share selftest_bench.inc and the sequencer's wrapper for d_cosim (selftest_cosim.v), benches/logic/ holds the sequencer's Icarus testbenches, and five decks share the static pin ties |
| signoff/ | the sign-off configurations, the locked limits and the open list |
| crossings/, mismatch/ | configurations for the crossing corners and for the self-test with mismatch, both outside CI |
| scripts/ | the sweep that writes the crossing and mismatch records, the records made with the model, the finger merge of the extraction, and the README's results table |
| tests/ | the project's tests (pytest: netlist rules, the measurement with its known case, the model's fits, the finger merge), the generator of their inputs in tests/cases/, and the planted faults |
| doc/ | design review, design notes, the layout plot, and the records made outside CI |
