Design review
=============

The plan was reviewed before design work by reading it against the specification and the locked limits, with the cases worked by hand. A second reading of the plan added three cases (R1 to R3). Each row below gives the failing case, its severity, what we changed and the run or test that covers it. A run named here is a bench of ``signoff/wadband.toml``; its figures are in the README's results table, from the run named there.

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
     - ``nf_lo`` at every corner (``penalty`` row), which prints F_add split into the idle source, the idle coils and the idle device. The planted fault ``hi_match_lowpass`` (HI match made low-pass again) must fail the project's row ``hi_rejection`` (15 dB or more). At 0.45 pF on M1 the low-pass match raises the penalty only to 0.40 dB at tt, so it can't fail ``spec:penalty`` without a weaker design.
   * - 2
     - The NF budget did not add up (items summing to 2.7 dB against a 3.8 dB total).
     - serious
     - One budget: F - 1 of 0.95 (2.9 dB) concurrent, 2.4 dB selectable, 0.49 dB penalty.
     - ``nf_lo`` and ``nf_hi`` at tt, set beside the budget in the README.
   * - 3
     - S21 fell under 8 dB at ss_hot: an rsil gm-setting resistor lowers every gm by 26 percent there, and MIM spread detunes the load.
     - serious
     - rppd as the gm-setting resistor, 14 dB typical S21, loaded Q of 5 or less at each load peak.
     - ``sp`` at every corner (``s21_lo``, ``s21_hi``), and ``lna_block`` at every corner for the loaded Q of each peak (the project's rows ``loaded_q_lo`` and ``loaded_q_hi``). The crossing run with typical transistors and wcs and bcs passives is not run yet and is listed as open.
   * - 4
     - The detector step fell under 20 mV at ss_hot, because it follows the square of the gain loss of finding 3.
     - serious
     - 60 mV typical step, 30 mV at ss_hot.
     - ``det`` at every corner with 8 mismatch samples (``det_lo``, ``det_hi``).
   * - 5
     - A PMOS-input StrongARM could not compare the detector at ss_cold (0.45 V of VSG against a 0.57 V threshold).
     - serious
     - NMOS input pair with a clocked tail, VTH range 0.45 to 0.85 V, latch clock at 25 MHz or less.
     - ``latch_block`` at every corner (the project's row ``latch_decisions``), and ``function`` at every corner (``selftest`` row, ss_cold included, which stands open for the LO enable settling).
   * - 6
     - A detector pad would shift the detector by 40 mV through a meter and stretch settling to 2.6 us through tester capacitance.
     - serious
     - The detector output stays an inner node. The tester finds the idle level through the latch with RF off.
     - ``function``, which runs the sequence with RF on and off.
   * - 7
     - The output follower clipped at about -25 dBm per tone with both bands on at ss_cold.
     - serious
     - Function tones at -30 dBm, and RFOUT within 1 dB of linear at -22 dBm in one band at ss_cold.
     - ``compress`` at every corner (the project's rows ``compress_lo`` and ``compress_hi``, gain at -32 dBm minus gain at -22 dBm in one band, 1.0 dB or less), and ``function`` at ss_cold.
   * - 8
     - A majority of four compares can tie, the SR latch powers up unknown, and DEC is not synchronous to the sequencer clock.
     - minor
     - One dummy compare, then three with a majority, and two flip-flops on DEC.
     - Comes with the sequencer (its testbench and the Icarus reset test), which is not built yet.
   * - 9
     - M1's VDS at ss_cold is about 0.29 V, not 0.35 V.
     - minor
     - Figure restated. It keeps 0.15 V above VDSAT.
     - The operating-point print of the crossing run at ss_cold, not run yet and listed as open.
   * - 10
     - Open EN pins would float and leave a band half on.
     - minor
     - Weak pull-downs on EN_LO and EN_HI.
     - An operating-point case with EN_HI open in the crossing runs, not run yet and listed as open.
   * - 11
     - The sign-off run needs 70 to 85 CPU minutes.
     - minor
     - Each bench within its CPU budget, and the function bench's RF-rate span under 3 us.
     - The CI time written in the README.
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
     - The self-test power is -20 dBm per driven input. The tone-gain part of the function bench stays at -30 dBm. In this design the -30 dBm shift is larger than the square law gives, 38 to 50 mV at tt (``det`` at -30 dBm against the idle level of ``function``), and the -30 to -20 dBm step of 172 mV or more at tt (106 mV at ss_hot) leaves far more margin.
     - ``function`` (``selftest`` row).
