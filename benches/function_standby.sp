wadband function_standby: the self-test begun from standby with both tones
.include $ROOT/circuits/wadband.spice
.param from_standby = 1

.control
set num_threads=1

* SEQUENCES
* Both user enables are low from the operating point on, so the first step wakes
* the macro from standby. The expected result (bit 2 BOTH, bit 1 HI, bit 0 LO)
* reads 111.
let tone_gains = 0
* ngspice can't index a vector of one entry, so the run reads the first of two.
let n_sequences = 1
let seq_lo = vector(2)*0
let seq_hi = vector(2)*0
let seq_lo[0] = 1
let seq_hi[0] = 1
.endc

.include $ROOT/benches/selftest_bench.inc
.end
