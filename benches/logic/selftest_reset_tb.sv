// Reset test of the sequencer, which counts the outputs that are ever unknown after reset.
`timescale 1ns / 1ps

module selftest_reset_tb;

    logic       clk = 1'b0;
    logic       clk_enable = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       cal = 1'b0;
    logic       user_en_lo = 1'b1;
    logic       user_en_hi = 1'b0;
    logic       dec = 1'bx;  // the latch powers up in either state
    logic       en_lo;
    logic       en_hi;
    logic       latch_clk;
    logic [2:0] result;
    logic       done;

    logic [6:0] unknown = '0;  // outputs seen unknown, one bit each
    integer     samples = 0;

    selftest dut (.*);

    always #5 if (clk_enable) clk = ~clk;

    // Each bit is tested on its own, because $isunknown of a concatenation reads 1
    // in Icarus 13 with every bit known.
    task automatic sample(input string when);
        logic [6:0] outputs;
        logic [6:0] seen;
        outputs = {en_lo, en_hi, latch_clk, result, done};
        seen = '0;
        for (int i = 0; i < 7; i++)
            seen[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
        if (seen != 0) $display("UNKNOWN at %0t (%s): %b", $time, when, outputs);
        unknown = unknown | seen;
        samples = samples + 1;
    endtask

    task automatic sample_cycles(input integer cycles, input string when);
        repeat (cycles) begin
            @(negedge clk);
            sample(when);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the clock stopped
        #3 rst_n = 1'b0;
        #1 sample("reset, clock stopped");

        // reset held while the clock runs
        clk_enable = 1'b1;
        sample_cycles(20, "reset, clock running");

        // released and idle, DEC unknown, the latch clock asked for and then not
        rst_n = 1'b1;
        sample_cycles(200, "after reset");
        cal = 1'b1;
        sample_cycles(100, "after reset, cal high");
        cal = 1'b0;
        user_en_lo = 1'b0;
        user_en_hi = 1'b1;
        #1 sample("after reset, enables changed");

        // one test with DEC known
        dec = 1'b0;
        @(negedge clk) start = 1'b1;
        for (int cycle = 0; cycle < 2000 && done !== 1'b1; cycle++) begin
            @(negedge clk);
            sample("during a test");
        end
        start = 1'b0;
        sample_cycles(50, "after a test");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        if (unknown != 0 && !$test$plusargs("figures_only"))
            $fatal(1, "%0d outputs unknown after reset", $countones(unknown));
        $finish;
    end

endmodule
