// Self-checking testbench of the sequencer around a behavioural model of the macro's DEC response.
`timescale 1ns / 1ps

module selftest_tb;

    localparam real PERIOD = 10.0;
    localparam real LATCH_PERIOD = 40.0;
    localparam real RETURN_DELAY = 0.3;  // latch_clk fall to DEC fall
    localparam real CAL_RELEASE = 3 * PERIOD;  // cal fall to the last latch_clk rise it may still allow

    // Detector after standby, from the transistors at ss_cold, its slowest corner. With
    // both bands off det falls towards VSS with a time constant of about 1 us. After a
    // wake from the standby operating point it stays more than 9.5 mV under its idle
    // level, and so under VTH, for 370 ns.
    localparam real DET_FALL = 1000.0;
    localparam real DET_WAKE = 370.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cal = 1'b0;
    logic       user_en_lo = 1'b0;
    logic       user_en_hi = 1'b0;
    logic       dec;
    logic       en_lo;
    logic       en_hi;
    logic       latch_clk;
    logic [2:0] result;
    logic       done;

    integer failures = 0;
    integer wake_failures = 0;
    integer checks = 0;
    logic   wake_case = 1'b0;  // failures of the tests begun from standby are counted apart

    selftest dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // STEP TIMING
    // Every step begins one clk cycle after a latch_clk rise. The dummy compare is the
    // first rise at least SETTLE cycles into the step, the judged compares are the
    // three after it, and the step ends one cycle after the rise that follows them.
    integer settle;
    integer wake;
    integer dummy_cycles;
    integer step_cycles;

    initial begin
        settle = dut.SETTLE;
        wake = dut.WAKE;
        dummy_cycles = settle;
        while (dummy_cycles % 4 != 3) dummy_cycles++;
        step_cycles = dummy_cycles + 17;
    end

    // CHECKS
    task automatic check(input logic condition, input string what);
        checks = checks + 1;
        if (condition !== 1'b1) begin
            if (wake_case) wake_failures = wake_failures + 1;
            else failures = failures + 1;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // LATCH CLOCK
    // phase counts from the first clk edge after reset, so latch_clk may only rise
    // one cycle after it and every 40 ns from there (its slots), and only while a
    // test runs or while cal asks for it.
    real    first_slot = -1.0;
    real    rise_time = -1.0;
    real    cal_fall = -1.0e9;
    logic   test_active = 1'b0;
    integer latch_rises = 0;

    always @(posedge clk)
        if (rst_n === 1'b1 && first_slot < 0.0) first_slot = $realtime + PERIOD;

    always @(negedge cal) cal_fall = $realtime;
    always @(posedge start) test_active = 1'b1;
    always @(posedge done or negedge rst_n) test_active = 1'b0;

    always @(posedge latch_clk) begin
        real offset;
        offset = $realtime - first_slot;
        check(first_slot >= 0.0 && offset - LATCH_PERIOD * $floor(offset / LATCH_PERIOD) == 0.0,
              $sformatf("latch_clk rise %0.1f ns after its first slot", offset));
        check(test_active || cal || $realtime - cal_fall <= CAL_RELEASE,
              "latch_clk rises only in a test or while cal is high");
        latch_rises = latch_rises + 1;
        rise_time = $realtime;
    end

    always @(negedge latch_clk)
        if (rst_n)
            check($realtime - rise_time == LATCH_PERIOD / 2, $sformatf("latch_clk high for %0.1f ns", $realtime - rise_time));

    always @(negedge rst_n) begin
        rise_time = -1.0;
        first_slot = -1.0;
    end

    // MACRO MODEL
    // A band pulls det below VTH while its tone is on and its gain is good, from half
    // the settle time after its enable rises until as long after it falls. A band near
    // the threshold decides each judged compare by its own pattern.
    typedef enum {GOOD, DEAD, NEAR} band_t;
    typedef enum {NO_FAULT, STUCK_HIGH, STUCK_LOW, NO_REGENERATION} latch_fault_t;

    band_t        lo_band = GOOD;
    band_t        hi_band = GOOD;
    logic         tone_lo = 1'b0;
    logic         tone_hi = 1'b0;
    latch_fault_t fault = NO_FAULT;
    logic [8:0]   near_lo = '0;  // step s, judged compare j at bit 3 s + j
    logic [8:0]   near_hi = '0;

    real lo_rise = -1.0e9;
    real lo_fall = -1.0e9;
    real hi_rise = -1.0e9;
    real hi_fall = -1.0e9;

    always @(posedge en_lo) lo_rise = $realtime;
    always @(negedge en_lo) lo_fall = $realtime;
    always @(posedge en_hi) hi_rise = $realtime;
    always @(negedge en_hi) hi_fall = $realtime;

    // DETECTOR RECOVERY
    // While det recovers from standby it reads under VTH whatever the bands do.
    logic standby = 1'b1;
    real  standby_since = 0.0;
    real  det_low_until = -1.0e9;

    always @(en_lo or en_hi)
        if (en_lo !== 1'b1 && en_hi !== 1'b1) begin
            if (!standby) standby_since = $realtime;
            standby = 1'b1;
        end else if (standby) begin
            det_low_until = $realtime + DET_WAKE * (1.0 - $exp((standby_since - $realtime) / DET_FALL));
            standby = 1'b0;
        end

    function automatic logic band_on(input logic enable, input real rise, input real fall);
        real settled;
        settled = settle * PERIOD / 2.0;
        band_on = enable ? ($realtime - rise >= settled) : ($realtime - fall < settled);
    endfunction

    function automatic logic band_below(input band_t band, input logic tone, input logic [8:0] near,
                                        input integer step, input integer judged);
        case (band)
            GOOD:    band_below = tone;
            NEAR:    band_below = tone && near[3 * step + judged];
            default: band_below = 1'b0;
        endcase
    endfunction

    function automatic logic judged_value(input integer step, input integer judged, input logic lo_on, input logic hi_on);
        judged_value = (lo_on && band_below(lo_band, tone_lo, near_lo, step, judged)) ||
                       (hi_on && band_below(hi_band, tone_hi, near_hi, step, judged));
    endfunction

    // EXPECTED RESULT
    function automatic logic step_lo(input integer step);
        step_lo = (step != 1);
    endfunction

    function automatic logic step_hi(input integer step);
        step_hi = (step != 0);
    endfunction

    function automatic logic [2:0] expected_result();
        logic [2:0] bits;
        logic [2:0] votes;
        for (int step = 0; step < 3; step++) begin
            for (int judged = 0; judged < 3; judged++)
                votes[judged] = judged_value(step, judged, step_lo(step), step_hi(step));
            bits[step] = (votes[0] & votes[1]) | (votes[0] & votes[2]) | (votes[1] & votes[2]);
        end
        case (fault)
            STUCK_HIGH:                 expected_result = 3'b111;
            STUCK_LOW, NO_REGENERATION: expected_result = 3'b000;
            default:                    expected_result = bits;
        endcase
    endfunction

    // DEC
    // The output returns to zero while latch_clk is low. Compares that the sequence
    // must not judge (those of the settle time, the dummy and the one after the third
    // judged compare) read the opposite of the step's answer, so a decision taken
    // from the wrong compare shows in the result.
    logic   dec_latch = 1'b0;
    logic   running = 1'b0;
    real    entry = 0.0;
    real    decision_delays[5] = '{0.4, 1.3, 2.5, 5.0, 8.5};  // latch_clk rise to DEC rise
    integer delay_index = 0;
    integer seed = 7;

    always @(posedge latch_clk) begin : compare
        integer     cycle;
        integer     step;
        integer     judged;
        logic       value;
        logic [2:0] expected;

        value = $random(seed);
        if (running) begin
            cycle = $rtoi(($realtime - entry) / PERIOD + 0.5);
            step = cycle / step_cycles;
            cycle = cycle % step_cycles;
            judged = -1;
            for (int j = 0; j < 3; j++)
                if (cycle == dummy_cycles + 4 * (j + 1)) judged = j;
            expected = expected_result();
            if (step > 2)
                value = $random(seed);
            else if (judged >= 0)
                value = judged_value(step, judged, band_on(en_lo, lo_rise, lo_fall), band_on(en_hi, hi_rise, hi_fall)) ||
                        $realtime < det_low_until;
            else
                value = !expected[step];
        end
        if (fault == NO_REGENERATION) value = 1'b0;

        if (value) dec_latch <= #(decision_delays[delay_index]) 1'b1;
        delay_index = (delay_index + 1) % 5;
    end

    always @(negedge latch_clk) dec_latch <= #(RETURN_DELAY) 1'b0;

    assign dec = (fault == STUCK_HIGH) ? 1'b1 :
                 (fault == STUCK_LOW)  ? 1'b0 : dec_latch;

    // BAND ON AT THE CLOCK EDGES
    // band_edge is the first edge of the latest run of edges that found a band on.
    logic band_sampled = 1'b0;
    real  band_edge = -1.0e9;

    always @(posedge clk) begin
        if ((en_lo === 1'b1 || en_hi === 1'b1) && !band_sampled) band_edge = $realtime;
        band_sampled = (en_lo === 1'b1 || en_hi === 1'b1);
    end

    // TESTER
    // start rises 3 ns after a clk edge, and the sequence looks at it on the fourth edge
    // after. A band must have been found on at wake + 2 edges in a row by then, or else
    // the sequence turns the low band on there and waits for it. The first step begins
    // on the first edge from then on that is one cycle after a latch_clk slot.
    task automatic begin_test(output real first_entry, output logic woken);
        real candidate;
        real earliest;
        @(posedge clk);
        #3 start = 1'b1;
        candidate = $realtime - 3.0 + 4 * PERIOD;
        earliest = band_sampled ? band_edge + (wake + 2) * PERIOD : candidate + (wake + 3) * PERIOD;
        woken = (earliest > candidate);
        if (woken) candidate = earliest;
        while (candidate - PERIOD - first_slot - LATCH_PERIOD * $floor((candidate - PERIOD - first_slot) / LATCH_PERIOD) != 0.0)
            candidate = candidate + PERIOD;
        first_entry = candidate;
    endtask

    task automatic run_sequence(input string name, input logic user_lo, input logic user_hi, input logic hold_start);
        real        first_entry;
        real        step_time;
        real        dummy_time;
        logic [2:0] expected;
        logic       lo_before;
        logic       hi_before;
        logic       woken;

        step_time = step_cycles * PERIOD;
        dummy_time = dummy_cycles * PERIOD;
        user_en_lo = user_lo;
        user_en_hi = user_hi;
        expected = expected_result();
        begin_test(first_entry, woken);
        entry = first_entry;
        running = 1'b1;
        if (!hold_start) #20 start = 1'b0;

        // step entries, after a wake with the low band on
        lo_before = woken ? 1'b1 : user_lo;
        hi_before = woken ? 1'b0 : user_hi;
        for (int step = 0; step < 3; step++) begin
            #(first_entry + step * step_time - 1.0 - $realtime);
            check(en_lo === lo_before && en_hi === hi_before, $sformatf("%s: enables before step %0d", name, step));
            #2;
            check(en_lo === step_lo(step) && en_hi === step_hi(step), $sformatf("%s: enables of step %0d", name, step));
            check(done === 1'b0, $sformatf("%s: done low during step %0d", name, step));
            if (step == 0) check(result === 3'b000, $sformatf("%s: result cleared at the start", name));

            // user enables ignored
            user_en_lo = !user_lo;
            user_en_hi = !user_hi;
            #1;
            check(en_lo === step_lo(step) && en_hi === step_hi(step), $sformatf("%s: user enables ignored in step %0d", name, step));
            user_en_lo = user_lo;
            user_en_hi = user_hi;

            // dummy compare
            #(first_entry + step * step_time + dummy_time - 0.5 - $realtime);
            check(latch_clk === 1'b0, $sformatf("%s: latch_clk low before the dummy compare of step %0d", name, step));
            #1;
            check(latch_clk === 1'b1, $sformatf("%s: dummy compare of step %0d", name, step));
            lo_before = step_lo(step);
            hi_before = step_hi(step);
        end

        // end of the test
        #(first_entry + 3 * step_time - 1.0 - $realtime);
        check(done === 1'b0, $sformatf("%s: done low before the last step ends", name));
        #2;
        running = 1'b0;
        check(done === 1'b1, $sformatf("%s: done at the end", name));
        check(result === expected, $sformatf("%s: result %b, expected %b", name, result, expected));
        check(en_lo === user_lo && en_hi === user_hi, $sformatf("%s: user enables pass after the test", name));
        #200;
        check(done === 1'b1 && result === expected, $sformatf("%s: done and result held", name));
        #100;
    endtask

    task automatic set_part(input band_t lo, input band_t hi, input logic rf_lo, input logic rf_hi);
        lo_band = lo;
        hi_band = hi;
        tone_lo = rf_lo;
        tone_hi = rf_hi;
        fault = NO_FAULT;
        near_lo = '0;
        near_hi = '0;
    endtask

    task automatic run_from_standby(input string name, input band_t lo, input band_t hi, input logic rf_lo, input logic rf_hi);
        set_part(lo, hi, rf_lo, rf_hi);
        user_en_lo = 1'b0;
        user_en_hi = 1'b0;
        #(5 * DET_FALL);
        run_sequence(name, 1'b0, 1'b0, 1'b0);
    endtask

    task automatic check_pass_through(input string name);
        for (int value = 0; value < 4; value++) begin
            user_en_lo = value[0];
            user_en_hi = value[1];
            #1;
            check(en_lo === value[0] && en_hi === value[1], $sformatf("%s: pass-through %0d", name, value));
        end
    endtask

    // WATCHDOG
    initial begin
        #2ms;
        $fatal(1, "the testbench did not finish within 2 ms of simulated time");
    end

    // SEQUENCES
    integer rises;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset, with the user enables passing through
        #1 rst_n = 1'b0;
        #1;
        check_pass_through("in reset");
        check(latch_clk === 1'b0 && done === 1'b0 && result === 3'b000, "outputs in reset");
        #40 rst_n = 1'b1;
        #1000;
        check(latch_rises == 0 && latch_clk === 1'b0, "latch_clk low after reset with no test and no request");
        check_pass_through("idle");

        // the tester's threshold search asks for the latch clock, 20 slots and then none
        @(posedge clk);
        #3 cal = 1'b1;
        rises = latch_rises;
        #(20 * LATCH_PERIOD);
        check(latch_rises - rises >= 19 && latch_rises - rises <= 20,
              $sformatf("latch_clk rose %0d times in 20 slots with cal high", latch_rises - rises));
        cal = 1'b0;
        #(CAL_RELEASE);
        rises = latch_rises;
        #1000;
        check(latch_rises == rises && latch_clk === 1'b0, "latch_clk stops once cal falls");

        // good part
        set_part(GOOD, GOOD, 1'b0, 1'b0);
        run_sequence("good, RF off", 1'b1, 1'b1, 1'b0);
        set_part(GOOD, GOOD, 1'b1, 1'b1);
        run_sequence("good, both tones", 1'b0, 1'b0, 1'b0);
        set_part(GOOD, GOOD, 1'b1, 1'b0);
        run_sequence("good, LO tone", 1'b1, 1'b0, 1'b0);
        set_part(GOOD, GOOD, 1'b0, 1'b1);
        run_sequence("good, HI tone", 1'b0, 1'b1, 1'b0);

        // one band dead
        set_part(DEAD, GOOD, 1'b1, 1'b1);
        run_sequence("LO dead, both tones", 1'b1, 1'b1, 1'b0);
        set_part(GOOD, DEAD, 1'b1, 1'b1);
        run_sequence("HI dead, both tones", 1'b1, 1'b0, 1'b0);
        set_part(DEAD, GOOD, 1'b1, 1'b0);
        run_sequence("LO dead, LO tone", 1'b0, 1'b1, 1'b0);

        // one band near the threshold, with split votes
        set_part(NEAR, GOOD, 1'b1, 1'b0);
        near_lo = 9'b110_000_101;
        run_sequence("LO near, LO tone, votes 101 and 011", 1'b1, 1'b1, 1'b0);
        set_part(GOOD, NEAR, 1'b0, 1'b1);
        near_hi = 9'b001_110_000;
        run_sequence("HI near, HI tone, votes 011 and 100", 1'b0, 1'b0, 1'b0);
        set_part(GOOD, NEAR, 1'b0, 1'b1);
        near_hi = 9'b011_100_000;
        run_sequence("HI near, HI tone, votes 001 and 110", 1'b1, 1'b0, 1'b0);
        set_part(NEAR, NEAR, 1'b1, 1'b1);
        near_lo = 9'b001_000_110;
        near_hi = 9'b100_010_000;
        run_sequence("both near, both tones, votes 011, 010 and 101", 1'b0, 1'b1, 1'b0);

        // latch faults
        set_part(GOOD, GOOD, 1'b0, 1'b0);
        fault = STUCK_HIGH;
        run_sequence("DEC stuck high, RF off", 1'b1, 1'b1, 1'b0);
        set_part(GOOD, GOOD, 1'b1, 1'b1);
        fault = STUCK_LOW;
        run_sequence("DEC stuck low, both tones", 1'b1, 1'b1, 1'b0);
        set_part(GOOD, GOOD, 1'b1, 1'b1);
        fault = NO_REGENERATION;
        run_sequence("no regeneration, both tones", 1'b0, 1'b1, 1'b0);

        // tests begun after a long standby
        wake_case = 1'b1;
        run_from_standby("from standby, HI tone", GOOD, GOOD, 1'b0, 1'b1);
        run_from_standby("from standby, LO dead, both tones", DEAD, GOOD, 1'b1, 1'b1);
        run_from_standby("from standby, RF off", GOOD, GOOD, 1'b0, 1'b0);
        run_from_standby("from standby, both tones", GOOD, GOOD, 1'b1, 1'b1);
        wake_case = 1'b0;

        // start held high starts one test only
        set_part(GOOD, GOOD, 1'b1, 1'b0);
        run_sequence("start held", 1'b1, 1'b1, 1'b1);
        #1500;
        check(done === 1'b1 && result === 3'b101, "start held: no second test");
        check_pass_through("start held");
        start = 1'b0;
        #100;

        // a start pulse during a test is ignored
        set_part(GOOD, GOOD, 1'b0, 1'b1);
        fork
            run_sequence("second start ignored", 1'b1, 1'b1, 1'b0);
            begin
                #500 start = 1'b1;
                #30 start = 1'b0;
            end
        join
        #1500;
        check(done === 1'b1 && result === 3'b110, "second start ignored: no second test");

        // reset during a test
        set_part(GOOD, GOOD, 1'b1, 1'b1);
        user_en_lo = 1'b0;
        user_en_hi = 1'b1;
        @(posedge clk);
        #3 start = 1'b1;
        #500;
        check(done === 1'b0, "reset: test under way");
        rst_n = 1'b0;
        #1;
        check(done === 1'b0 && result === 3'b000 && latch_clk === 1'b0, "reset: outputs cleared");
        check(en_lo === 1'b0 && en_hi === 1'b1, "reset: user enables pass");
        start = 1'b0;
        #50 rst_n = 1'b1;
        #2000;
        check(done === 1'b0 && result === 3'b000, "reset: no test after reset");
        check_pass_through("after reset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("wake_failures = %0d", wake_failures);
        if (failures + wake_failures != 0 && !$test$plusargs("figures_only"))
            $fatal(1, "%0d failed checks", failures + wake_failures);
        $finish;
    end

endmodule
