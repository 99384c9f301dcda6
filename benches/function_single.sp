wadband function_single: the self-test with the 2.14 GHz tone alone, then the 5.25 GHz tone alone
.include $ROOT/circuits/wadband.spice
.param from_standby = 0

.control
set num_threads=1

* SEQUENCES
* Expected results (bit 2 BOTH, bit 1 HI, bit 0 LO) read 101 and 110.
let tone_gains = 0
let n_sequences = 2
let seq_lo = vector(2)*0
let seq_hi = vector(2)*0
let seq_lo[0] = 1
let seq_hi[1] = 1
.endc

.include $ROOT/benches/selftest_bench.inc
.end
