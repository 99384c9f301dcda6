wadband function: concurrent tone gains, then the self-test with RF off and with both tones
.include $ROOT/circuits/wadband.spice
.param from_standby = 0

.control
set num_threads=1

* SEQUENCES
* Sequence 0 has RF off and sequence 1 both tones. Expected results (bit 2 BOTH,
* bit 1 HI, bit 0 LO) read 000 and 111.
let tone_gains = 1
let n_sequences = 2
let seq_lo = vector(2)*0
let seq_hi = vector(2)*0
let seq_lo[1] = 1
let seq_hi[1] = 1
.endc

.include $ROOT/benches/selftest_bench.inc
.end
