bitstream with a known fraction of ones
* The bit is retimed on falling clock edges (every period/2 after a rising
* edge) and repeats 1 1 1 0, so three quarters of the bits are ones.
.param period=50n
vclk clk 0 pulse(0 1.8 25n 0.5n 0.5n 24.5n 50n)
vbit bit 0 pulse(1.8 0 {3*period+0.2n} 0.5n 0.5n {period-0.5n} {4*period})
rbit bit 0 1meg
rclk clk 0 1meg
.tran 1n {300*period}
.control
run
write bitstream.raw v(clk) v(bit)
.endc
.end
