// Sequencer in one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module selftest_cosim (
    input  wire [6:0] pins_in,   // clk, rst_n, start, cal, user_en_lo, user_en_hi, dec from bit 6 down
    output wire [8:0] pins_out   // en_lo low, en_hi low, en_lo, en_hi, latch_clk, result[2:0], done from bit 8 down
);

    wire       en_lo;
    wire       en_hi;
    wire       latch_clk;
    wire [2:0] result;
    wire       done;

    selftest sequencer (
        .clk(pins_in[6]),
        .rst_n(pins_in[5]),
        .start(pins_in[4]),
        .cal(pins_in[3]),
        .user_en_lo(pins_in[2]),
        .user_en_hi(pins_in[1]),
        .dec(pins_in[0]),
        .en_lo(en_lo),
        .en_hi(en_hi),
        .latch_clk(latch_clk),
        .result(result),
        .done(done)
    );

    // d_cosim holds every output at zero through the operating point. The
    // enables leave in both senses, so a bench whose operating point has both
    // bands on bridges the inverted pair and inverts it back, and a bench that
    // begins in standby bridges the other pair.
    assign pins_out = {~en_lo, ~en_hi, en_lo, en_hi, latch_clk, result, done};

endmodule
