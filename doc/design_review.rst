Design review
=============

The plan was reviewed before design work by reading it against the specification and the locked limits, with the cases worked by hand. A second reading of the plan added three cases (R1 to R3). The first cut on transistors was then read as netlists and run one bench at one corner at a time, with the supply, enables and signal levels a user would apply, and that review added findings 12 to 22. Each row below gives the failing case, its severity, what we changed and the run or test that covers it. A run named here is a bench of ``signoff/wadband.toml``; its figures are in the README's results table, from the run named there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Idle-branch noise broke the penalty. With 0.83 pF of total gate capacitance on M1 (gm1 30 mS), M2's drain noise and the loss of the HI branch's coils gave F_add of 0.5 to 0.8, a penalty of 1.2 to 1.9 dB.
     - serious
     - M1 total gate capacitance of 0.4 to 0.45 pF at 5 mA, M2 at 3 mA, F_add budgeted at 0.21 in three parts.
     - ``nf_lo`` at every corner (``penalty`` row), which prints F_add split into the idle source, the idle coils and the idle device. The planted fault ``hi_match_lowpass`` (HI match made low-pass again) must fail the project's row ``hi_rejection`` (15 dB or more). At 0.45 pF on M1 the low-pass match raises the penalty only to 0.40 dB at tt, so it can't fail ``spec:penalty`` without a weaker design. The ``model`` bench measures F_add over the selectable F with the project's measurement package at every corner (project row ``fadd_lo``, at most 0.259, the most that the 1 dB penalty allows), and the planted fault ``hi_gate_coil_tenfold`` (Lg2 of 30 nH in place of 3 nH) must fail that row.
   * - 2
     - The NF budget did not add up (items summing to 2.7 dB against a 3.8 dB total).
     - serious
     - One budget: F - 1 of 0.95 (2.9 dB) concurrent, 2.4 dB selectable, 0.49 dB penalty.
     - ``nf_lo`` and ``nf_hi`` at tt, set beside the budget in the README.
   * - 3
     - S21 fell under 8 dB at ss_hot: an rsil gm-setting resistor lowers every gm by 26 percent there, and MIM spread detunes the load.
     - serious
     - rppd as the gm-setting resistor, 14 dB typical S21, loaded Q of 5 or less at each load peak.
     - ``sp`` at every corner (``s21_lo``, ``s21_hi``), and ``lna_block`` at every corner for the loaded Q of each peak (the project's rows ``loaded_q_lo`` and ``loaded_q_hi``). The crossing runs with typical transistors and wcs and bcs passives met both rows (crossing runs record, 2026-12-24).
   * - 4
     - The detector step fell under 20 mV at ss_hot, because it follows the square of the gain loss of finding 3.
     - serious
     - 60 mV typical step, 30 mV at ss_hot.
     - ``det`` at every corner with 8 mismatch samples (``det_lo``, ``det_hi``).
   * - 5
     - A PMOS-input StrongARM could not compare the detector at ss_cold (0.45 V of VSG against a 0.57 V threshold).
     - serious
     - NMOS input pair with a clocked tail, VTH range 0.45 to 0.85 V, latch clock at 25 MHz or less.
     - ``latch_block`` at every corner (the project's row ``latch_decisions``), and ``function`` and ``function_single`` at every corner (``selftest`` and ``selftest_single`` rows, ss_cold included).
   * - 6
     - A detector pad would shift the detector by 40 mV through a meter and stretch settling to 2.6 us through tester capacitance.
     - serious
     - The detector output stays an inner node. The tester finds the idle level through the latch with RF off.
     - ``function`` and ``function_single``, which run the sequence with RF off, with both tones and with each tone alone.
   * - 7
     - The output follower clipped at about -25 dBm per tone with both bands on at ss_cold.
     - serious
     - Function tones at -30 dBm, and RFOUT within 1 dB of linear at -22 dBm in one band at ss_cold.
     - ``compress`` at every corner (the project's rows ``compress_lo`` and ``compress_hi``, gain at -32 dBm minus gain at -22 dBm in one band, 1.0 dB or less), and ``function`` at ss_cold.
   * - 8
     - A majority of four compares can tie, the SR latch powers up unknown, and DEC is not synchronous to the sequencer clock.
     - minor
     - One dummy compare, then three with a majority, and two flip-flops on DEC. The SR latch was later removed (finding 25), and DEC now returns to zero in every reset.
     - ``logic`` (the rows ``logic`` and ``reset``: the sequencer's self-checking testbench, with split votes such as 1, 0, 1 and 0, 1, 1, and the Icarus reset test with DEC unknown), ``flow`` (``routed`` and ``slack``), and the planted fault ``majority_of_two`` (the third judged compare left out of the vote), which must fail ``logic``.
   * - 9
     - M1's VDS at ss_cold is about 0.29 V, not 0.35 V.
     - minor
     - Figure restated. It keeps 0.15 V above VDSAT.
     - The operating-point print of ``lna_block`` in the crossing runs, where M1's VDS is 0.34 V at ss, -20 C and 1.08 V with bcs passives (crossing runs record, 2026-12-24).
   * - 10
     - Open EN pins would float and leave a band half on.
     - minor
     - Weak pull-downs on EN_LO and EN_HI.
     - ``open_enables`` at every corner and in the crossing runs, with EN_LO, EN_HI and both left open (the project's rows ``open_hi_m2_off``, ``open_lo_m1_off`` and ``supply_both_open``).
   * - 11
     - The sign-off run needs 70 to 85 CPU minutes.
     - minor
     - Each bench within its CPU budget, and the self-test split into two benches of about half the RF span each.
     - The run time written in the README.
   * - R1
     - Swapped enables, or an EN_HI that never turns M2 off, pass every row: the selectable noise run reads a penalty of 0 dB or a strongly negative one, and a self-test with both tones or none scores zero errors.
     - serious
     - ``nf_lo`` prints its selectable figures only when M2 is off and M1 still on at its concurrent current. The self-test also runs with the LO tone alone (LO and BOTH decide 1, HI decides 0) and the HI tone alone (the reverse).
     - ``nf_lo`` with the project's rows ``selectable_m2_off`` and ``selectable_m1_on``, the planted faults ``hi_enable_dead`` and ``enables_crossed``, and ``function`` (``selftest`` row).
   * - R2
     - A load coil with a fixed series resistor for Q = 10 at 2.14 GHz has Q = 24.5 at 5.25 GHz, which flatters HI gain by about 2 dB and flatters NF.
     - serious
     - L1 and L2 use a coil model with a series and a parallel resistor, solved so Q = 10 at both bands.
     - ``coil`` (the project's rows ``coil_q_lo`` and ``coil_q_hi``), and ``sp`` and ``nf_hi``, which run on that model.
   * - R3
     - A self-test at -30 dBm shifts the detector by only a few millivolts, about 1.7 mV of margin each side at ss_hot against a 3 mV latch offset sigma.
     - serious
     - The self-test power was first raised to -20 dBm per driven input. That took the detector out of its square law and under the latch's range (finding 15), so the test power is -30 dBm again, with the detector coupled through a divider, and the threshold follows the limit-shift rows (finding 14). See row 27.
     - ``function`` and ``function_single`` (``selftest`` and ``selftest_single``), ``large_signal`` (``test_det_level``, ``limit_shift_lo``, ``limit_shift_hi``).
   * - 12
     - With 1 nH and 0.1 to 0.2 ohm in series with VDD, mu fell to -0.28 to -0.31 at 6.5 to 6.8 GHz (tt, ff_cold) and a 0.2 pC kick on RFOUT grew from 156 to 358 mV pp within 30 ns at ff_cold. M3's gate, the load and the follower all returned to the VDD pin with no bypass, and the stability row met only because every bench fed VDD from an ideal source.
     - serious
     - M3's gate on its own node vg3 (10 kohm rppd from VDD, 10 pF MIM to VSS) and a damped on-chip bypass (two 5 pF MIMs, each with 10 ohm of rsil). The stab bench feeds VDD through the lead and prints the least mu above 1 GHz as well, since the 0.1 GHz end reads near 1 wherever the inputs are DC blocked.
     - ``stab`` at every corner with 1 nH and 0.1 or 0.2 ohm (``stability`` and the project's row ``stability_above_1g``), and ``ringdown`` at every corner (the project's row ``ring_down``).
   * - 13
     - After EN_LO rose, M1's gate was 136 to 253 mV short of its final value 110 to 190 ns later at ss_cold, because the 36 uA mirror recharged about 4.7 pC through the 20 kohm feed. Enable time was no product figure.
     - serious
     - The DC block and decoupling stay charged while a band is off (only the gate is held low), a transmission gate driven by an RC one-shot precharges the gate after the enable rises, and the mirror references are stronger. Enable time is measured per band and sets the self-test's settling time with a factor of two.
     - ``enable`` at every corner (the project's rows ``enable_lo``, ``enable_hi`` and ``wake_lo``), and ``function`` at every corner (``selftest``).
   * - 14
     - VTH 10 mV below the idle level let a part with S21 near 7 dB pass the self-test.
     - serious
     - The threshold below the idle level is the detector shift of a band at the S21 limit at the test power, plus a 2 mV guard. A planted coil fault drops the 2.14 GHz band under 8 dB at every corner and must fail the self-test.
     - ``function`` at every corner (``selftest``), ``large_signal`` (the rows ``limit_shift_lo`` and ``limit_shift_hi``) and the planted fault ``lo_degeneration_tenfold``, which must fail ``selftest``.
   * - 15
     - With both tones at -20 dBm at ff_cold the load node peaked at 1.97 V on a 1.32 V supply and the detector fell to 0.09 V, out of its law and under the latch's range.
     - serious
     - A capacitive attenuator of 0.61 ahead of the detector and a test power of -30 dBm per input. The node's peak is held to the kit's 1.6 V rating of the thin-oxide devices.
     - ``large_signal`` at ff_cold (the project's rows ``test_node_peak`` and ``test_m3_vds``) and at every corner (``test_det_level``, detector level inside 0.45 to 0.85 V).
   * - 16
     - With mismatch the latch offset reached 3.7 mV sigma at tt and 4.8 mV at ss_cold, the bench took the idle level from the operating point, and a compare that failed to regenerate read as right.
     - serious
     - The function bench finds the idle level through the latch by bisecting VTH, which cancels the offset. The latch's output returns to zero in every reset (finding 25), so a compare that does not regenerate reads 0 and cannot repeat the decision before it.
     - ``latch_offset`` with 8 mismatch samples (the project's rows ``latch_offset`` and ``latch_memory``), and ``function`` at every corner. ``make selftest-mismatch`` (both self-test benches, nominal and 8 samples at tt and ss_cold, on the schematic, 2026-12-24, commit 89f11e1) made no wrong decision in any run. The latch offsets through the calibration reached -11.3 to 18.5 mV, and the smallest margin was 7.89 mV (the self-test with mismatch record).
   * - 17
     - The upper load peak sat at 4.87 to 5.10 GHz and the LO input match near 2.25 GHz, and extraction would pull both lower.
     - minor
     - The coils and load capacitors were re-centred on the extraction of the drawn core (design notes, section Drawn core), and the core's schematic dropped its estimated wire loads.
     - ``sp``, ``nf_lo``, ``nf_hi`` and ``lna_block`` at every corner on the extracted core (S11 -12.3 dB at 2.14 GHz and -11.6 dB at 5.25 GHz at worst), and ``signoff/core.toml`` (DRC, LVS, extraction and ``nf_lo`` on the core alone).
   * - 18
     - The LO mirror's reference was one finger against M1's 96, and its ratio fell from 94 to 79 at ss_cold because the reference sat at 0.66 V VDS against M1's 0.37 V.
     - minor
     - Four of M1's 4 um fingers as the LO reference and two of M2's as the HI reference, each under a replica cascode gated by vg3, drawn among their devices' fingers between grounded dummies (layout/core.py). The constant-gm pair has four times the area and is drawn in common centroid.
     - The project's rows ``s21_lo_mismatch``, ``s21_hi_mismatch`` and ``nf_lo_mismatch`` (8 samples at every corner, on the extracted core), and the planted layout fault ``layout_reference_gate`` (LVS).
   * - 19
     - The start-up bench counted from a fixed 3.9 mA, close to the 4.53 mA that the core draws at ss_cold.
     - minor
     - It counts from half of the run's own final current.
     - ``startup`` at every corner (``startup``).
   * - 20
     - The tester's VTH at ff_cold would sit at or under 0.45 V, and RFOUT's return loss is about 3.5 dB at 2.14 GHz.
     - minor
     - With the attenuator and the -30 dBm test power, VTH stays inside 0.45 to 0.85 V at every corner. The output match is stated in the README.
     - ``large_signal`` (``test_det_level``) and ``function`` at every corner, and ``ports`` for the output match.
   * - 21
     - With both enables low or open the macro still drew 8.7 mA at tt, nearly all in the follower.
     - minor
     - A NOR of the enables turns the follower and detector sinks, the band mirrors and the constant-gm core off.
     - ``open_enables`` at every corner (the project's rows ``standby`` and ``supply_both_open``) and ``enable`` (``wake_lo``).
   * - 22
     - At the crossings the self-test made one wrong decision after EN_LO rose (ss at -20 C and 1.32 V, ss with bcs passives, typical transistors with wcs passives).
     - minor
     - Finding 13.
     - ``make crossings`` (the two self-test benches, the blocks' short benches and the enable bench at the six crossings, written to a crossing runs record under doc/). The run at commit 89f11e1 (2026-12-24; its uncommitted changes were documents only) took both self-test benches to the six crossings as well, and it met every row there: no wrong self-test decision at any crossing, with the smallest margin 7.38 mV (ff, 85 C, 1.08 V, bcs passives, each tone alone). The closest margins otherwise are standby at 8.0 uA against 10 uA (ff, 85 C, 1.08 V, bcs passives), test_det_level at 0.457 V against 0.45 V (ff, 85 C, 1.08 V, wcs passives) and s11_lo at -8.4 dB against -7 dB (ss, -20 C, bcs passives).
   * - 23
     - The model's agreement rows compared the model with its own fitting points. Each gm and the follower's gain were set exactly at 2.14 and 5.25 GHz, and model_lo and model_hi read S21 at the same two points, so they showed only the load fit's residual there, and no slip in gain, match or buffer could move them.
     - serious
     - The follower's gain (with a zero or a pole, whichever fits better) and each gm are fitted by least squares (scipy's least_squares, with bounds) across 2110 to 2170 MHz and 5150 to 5350 MHz, on the 10 MHz grid of the AC runs, and the compiled model is simulated with .sp at every point of both bands. The hand-written Levenberg-Marquardt in the model bench is gone; the network fits use the same least squares on log parameters.
     - ``model`` at every corner: the project's rows ``model_band_lo`` and ``model_band_hi`` (worst S21 difference across each band, concurrent, at most 1 dB), and the planted fault ``model_load_loss_slip`` (the first load branch's loss divided by r_2 in place of r_1 in model/wadband.va), which must fail ``model_band_lo``; on a patched copy at tt it gave 4.19 dB (``signoff sim ... model --corner tt``, 2026-12-25).
   * - 24
     - On a fresh clone, ``make sim`` (the README's main command), ``make blocks``, ``make crossings`` and ``make selftest-mismatch`` stopped with "no file build/merged/core.spice", since none built the extracted core, and ``make plot`` called an undefined ``$(PYTHON_EXE)``. The crossing and mismatch records predate the extracted core.
     - serious
     - Every target that simulates depends on the extracted core, the model, the venv and the sequencer's image, and ``make plot`` runs the project's Python. The records are not yet rerun on the extraction.
     - CI's main-command step: ``.ci/run`` runs ``make sim`` on a clean checkout of its own beside ``make test`` and fails if it fails or prints no self-test figure, which it would have done before the fix.
   * - 25
     - The benched self-test moved VTH within each step (to 100 mV on the other side of the flip point for the dummy compare, then to a threshold with one rule for the LO step and another for the HI step), which no DC tester and no sequencer without a VTH output can drive. At ff, 85 C and 1.08 V the forced level, about 0.393 V, lay under the latch's range. With VTH held, the dummy compare expects the same bit as the judged ones, so a latch that stopped regenerating after its first decision kept DEC right through the NAND SR latch. The LO to HI step and the HI band waking from standby had no measured enable time.
     - serious
     - VTH is found once through the latch and held at the flip point less 9.5 mV for every step (the larger limit-shift row, 7.5 mV, plus a 2 mV guard). The SR latch is gone: DEC is the AND of a finished decision and returns to zero in every reset, so a compare without a decision reads 0. The enable bench steps EN_LO down as EN_HI rises, and wakes the HI band from standby. A search that finds no flip rejects the part.
     - ``function`` and ``function_single`` at every corner with VTH held (``selftest`` and ``selftest_single``), ``latch_block`` (``latch_decisions``, which also needs DEC low before every compare), ``latch_offset`` (``latch_offset`` and ``latch_memory``), ``large_signal`` (``limit_shift_lo`` and ``limit_shift_hi``), ``enable`` at every corner (the project's rows ``lo_to_hi`` and ``wake_hi``), and the planted fault ``latch_no_regeneration`` (the tail device's drain on a misspelt net, so no compare decides), which must fail ``selftest``. In both function benches the sequencer (rtl/selftest.sv in Icarus through d_cosim) drives the enables and the latch clock, and its result bits are counted.
   * - 26
     - The compression bench's four runs shared the measures ic and is without resetting them, and its stop check (1000 points) passed 5 ns into a 70 ns run, so a stalled run would have kept the previous run's integral.
     - minor
     - Both measures are preset to a value that no tone gives before each run and checked after it, and the run must reach its final time.
     - ``compress`` at every corner (``compress_lo`` and ``compress_hi``).
   * - 27
     - Row R3 still gave the self-test power as -20 dBm per driven input, while the design tests at -30 dBm.
     - minor
     - Row R3 corrected.
     - This table.
   * - 28
     - The sequencer clocked the latch at clk/4 whenever it was out of reset, so a macro left in standby was clocked at 25 MHz with both bands off and drew 4.86 uA at tt and 12.57 uA at ff, 85 C, 1.08 V with wcs passives, against the standby row's 10 uA. ``open_enables`` held CLK at 0 and never saw that state.
     - serious
     - latch_clk runs only during a test and while the tester holds the sequencer's new input cal high for its threshold search, and is held low otherwise. A pulse is begun only on its slot and always completed. The function benches hold cal high through the search and drop it with the start pulse.
     - ``logic`` (latch_clk low for 1 us after reset with no test and cal low, on every slot while cal is high, stopped once cal falls, and rising only in a test or on request), ``open_enables`` at every corner (``standby``, whose CLK at 0 is the state that the idle sequencer leaves), and ``function`` and ``function_single``, which check that CLK stays low at the slot before each sequence.
   * - 29
     - Each gm was fitted to the transistors' S21 on the same 7 and 21 grid points that ``model_band_lo`` and ``model_band_hi`` compare, so an error in the follower's or the load's fit was absorbed into gm. Doubling the follower's fitted gain left both band rows as they were while gm_lo halved, and the model's load node sat 6 dB low.
     - serious
     - Not yet made. Each gm is to be fitted from the load node, the follower from RFOUT over the load node, and S21 compared at points that no fit used, with a planted slip in the follower's fit.
     - None yet.
   * - 30
     - Sign-off needs about 330 CPU minutes on the landing host, so CI cannot end within 30 minutes there. The detector's mismatch samples, the two function benches, the long transients and the self-test faults' reruns take most of it.
     - serious
     - Not yet made. Each bench is to get a CPU budget at tt, with the detector bench first, the self-test faults aimed at a short bench and -j chosen by measuring both phases.
     - None yet. CI's wall time is recorded in the README with its run.
   * - 31
     - The sequencer never checks that DEC returned to zero before a judged compare, so a DEC stuck high reads 111.
     - minor
     - Not yet made. DEC is to be read once in the precharge before each judged compare, and a high fails the step.
     - None yet. ``logic`` still expects 111 for DEC stuck high.
   * - 32
     - The LO step after HI alone (EN_LO rising as EN_HI falls) and after BOTH (EN_HI falling under a running LO band) are not cases of the enable bench, so SETTLE has no figure for them.
     - minor
     - Not yet made. Both transitions are to be enable rows at every corner.
     - None yet.
   * - 33
     - The latch's clock-to-DEC delay, which the sequencer's read 10 ns after each rise relies on, is printed but not judged.
     - minor
     - Not yet made. A row on the delay at 2 mV of overdrive, at most 5 ns, at every corner.
     - None yet.
   * - 34
     - The detector reads the load node ahead of the follower, so a fault in the follower or the output DC block lowers S21 without a self-test fail.
     - minor
     - The datasheet is to state what the screen covers and give each self-test step's supply current as the tester's second screen.
     - None yet. The datasheet is not written (its row in signoff/pending).
   * - 35
     - A test begun from standby passed a dead low band: det recovers from VSS for up to 370 ns (ss_cold), past the LO step's judged compares.
     - serious
     - The first step waits until a band has been on 400 ns.
     - ``selftest_standby_hi``, ``selftest_standby``, ``logic_wake``.
