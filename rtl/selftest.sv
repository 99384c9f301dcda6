// Self-test sequencer that steps the low band, the high band and both, and keeps each step's majority decision.
`timescale 1ns / 1ps

module selftest #(
    // 140 ns at 100 MHz, for a band change while a band is already on, whose slowest
    // enable transition takes 37.8 ns (enable_lo at ss_hot); WAKE covers a wake from standby
    parameter int SETTLE = 14,
    // 400 ns at 100 MHz that a band must have been on before a test's first step, over
    // the 370 ns that det takes to come within 9.5 mV of its idle level after a wake from
    // standby (ss_cold)
    parameter int WAKE = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cal,        // tester asks for the latch clock, for its threshold search
    input  logic       user_en_lo,
    input  logic       user_en_hi,
    input  logic       dec,
    output logic       en_lo,
    output logic       en_hi,
    output logic       latch_clk,
    output logic [2:0] result,     // bit 0 LO, bit 1 HI, bit 2 BOTH, 1 is a pass
    output logic       done
);

    // A step begins on the edge where phase becomes 3. latch_clk rises on the
    // edges where phase becomes 2, which come 3, 7, 11 ... cycles into a step.
    // The dummy compare is the first rise at least SETTLE cycles in.
    localparam int DUMMY = SETTLE + ((3 - SETTLE % 4) + 4) % 4;
    localparam int STEP_CYCLES = DUMMY + 17;
    localparam int COUNT_BITS = $clog2(STEP_CYCLES + 1);
    localparam int WAKE_BITS = $clog2(WAKE + 1);

    typedef enum logic [1:0] {
        IDLE,
        ALIGN,
        STEP
    } state_t;

    state_t                state;
    logic [1:0]            phase;
    logic [1:0]            step;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            votes;
    logic                  busy;
    logic                  waking;
    logic                  band_meta;
    logic                  band_sync;
    logic [WAKE_BITS-1:0]  awake_count;
    logic                  awake;
    logic                  test_en_lo;
    logic                  test_en_hi;
    logic                  dec_meta;
    logic                  dec_sync;
    logic                  start_meta;
    logic                  start_sync;
    logic                  start_last;
    logic                  cal_meta;
    logic                  cal_sync;
    logic                  judge;
    logic                  majority;

    // LATCH CLOCK
    // phase runs freely and latch_clk follows phase[1], but only while a test runs
    // or the tester asks through cal, since a clocked latch draws 5 to 13 uA in
    // standby. A pulse is only begun on the edge where phase becomes 2, and then
    // always completed, so gating never makes a runt.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= 2'd0;
        else        phase <= phase + 2'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) latch_clk <= 1'b0;
        else        latch_clk <= (phase == 2'd1 && (busy || cal_sync)) || (phase == 2'd2 && latch_clk);

    // SYNCHRONISERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dec_meta   <= 1'b0;
            dec_sync   <= 1'b0;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_last <= 1'b0;
            cal_meta   <= 1'b0;
            cal_sync   <= 1'b0;
        end else begin
            dec_meta   <= dec;
            dec_sync   <= dec_meta;
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
            cal_meta   <= cal;
            cal_sync   <= cal_meta;
        end

    // DECISIONS
    // DEC returns to zero while latch_clk is low, so it is taken 10 ns after each
    // judged rise. In the cycle when count is DUMMY + 6, dec_sync holds DEC as it
    // stood then. The second and third follow 4 and 8 cycles later.
    assign judge = (count == COUNT_BITS'(DUMMY + 6)) ||
                   (count == COUNT_BITS'(DUMMY + 10)) ||
                   (count == COUNT_BITS'(DUMMY + 14));

    assign majority = votes[1];

    // WAKE
    // The detector's bias is on while either band is. awake_count counts the cycles
    // that a band has been on without a break, through two flip-flops, since the
    // user's enables are asynchronous, and stops at WAKE.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            band_meta   <= 1'b0;
            band_sync   <= 1'b0;
            awake_count <= '0;
        end else begin
            band_meta <= en_lo || en_hi;
            band_sync <= band_meta;
            if (!band_sync)  awake_count <= '0;
            else if (!awake) awake_count <= awake_count + 1'b1;
        end

    assign awake = (awake_count == WAKE_BITS'(WAKE));

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= IDLE;
            step       <= 2'd0;
            count      <= '0;
            votes      <= 2'd0;
            busy       <= 1'b0;
            waking     <= 1'b0;
            test_en_lo <= 1'b0;
            test_en_hi <= 1'b0;
            result     <= 3'b000;
            done       <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_sync && !start_last) begin
                        state  <= ALIGN;
                        result <= 3'b000;
                        done   <= 1'b0;
                    end

                // A test that finds no band awake first turns the low band on, the
                // first step's setting, and waits until it is awake.
                ALIGN:
                    if (!awake) begin
                        waking     <= 1'b1;
                        test_en_lo <= 1'b1;
                        test_en_hi <= 1'b0;
                    end else if (phase == 2'd2) begin
                        state      <= STEP;
                        waking     <= 1'b0;
                        step       <= 2'd0;
                        count      <= '0;
                        votes      <= 2'd0;
                        busy       <= 1'b1;
                        test_en_lo <= 1'b1;
                        test_en_hi <= 1'b0;
                    end

                STEP: begin
                    count <= count + 1'b1;
                    if (judge) votes <= votes + {1'b0, dec_sync};

                    if (count == COUNT_BITS'(STEP_CYCLES - 1)) begin
                        result[step] <= majority;
                        count        <= '0;
                        votes        <= 2'd0;
                        if (step == 2'd2) begin
                            state      <= IDLE;
                            busy       <= 1'b0;
                            test_en_lo <= 1'b0;
                            test_en_hi <= 1'b0;
                            done       <= 1'b1;
                        end else begin
                            step       <= step + 2'd1;
                            test_en_lo <= (step == 2'd1);
                            test_en_hi <= 1'b1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end

    // ENABLES
    // Outside a test and its wake the user's enables pass straight through, with or
    // without clk.
    assign en_lo = (busy || waking) ? test_en_lo : user_en_lo;
    assign en_hi = (busy || waking) ? test_en_hi : user_en_hi;

endmodule
