* ENABLES, CLOCK AND THRESHOLD
* Both bands on through 1 kohm, the latch clock held low and VTH at 0.6 V.
ven en_src 0 dc {vdd}
ren_lo en_src en_lo 1k
ren_hi en_src en_hi 1k
vclk clk_src 0 dc 0
rclk clk_src clk 50
vvth vth_src 0 dc 0.6
rvth vth_src vth 50
