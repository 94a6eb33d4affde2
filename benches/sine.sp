sine: bitstream of a -6 dBFS sine, for the harmonics of the transistor loop
.include modulator_setup.sp

* Tone on bin 3 of 4096 cycles (15 kHz), read from cycle 68
.param input_fraction=0
.param sine_amplitude=0.5
.param sine_frequency={3/(4096*period)}

.tran 0.5n {4165.5*period}
.option method=gear
.option klu
.option gminsteps=100 srcsteps=100

.control
save v(mismatch) v(clk) v(enable) v(bit) v(xmod.v2p) v(xmod.v2n)
run
write sine.raw v(mismatch) v(clk) v(enable) v(bit) v(xmod.v2p) v(xmod.v2n)
.endc
.end
