* wadband concurrent dual-band LNA macro
.include lna.spice
.include buffer.spice
.include detector.spice
.include latch.spice

.subckt wadband vdd vss rfin_lo rfin_hi rfout en_lo en_hi vth clk dec
xlna vdd vss rfin_lo rfin_hi out en_lo en_hi vbn lna
xbuffer vdd vss out rfout vbn buffer
xdetector vdd vss out det vbn detector
xlatch vdd vss det vth clk dec latch
.ends wadband
