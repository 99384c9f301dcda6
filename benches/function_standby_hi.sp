wadband function_standby_hi: the self-test begun from standby with the 5.25 GHz tone alone
.include $ROOT/circuits/wadband.spice
.param from_standby = 1

.control
set num_threads=1

* SEQUENCES
* Both user enables are low from the operating point on, so the first step wakes
* the macro from standby. With no 2.14 GHz tone the LO step stands for a dead low
* band, and the expected result (bit 2 BOTH, bit 1 HI, bit 0 LO) reads 110.
let tone_gains = 0
* ngspice can't index a vector of one entry, so the run reads the first of two.
let n_sequences = 1
let seq_lo = vector(2)*0
let seq_hi = vector(2)*0
let seq_hi[0] = 1
.endc

.include $ROOT/benches/selftest_bench.inc
.end
