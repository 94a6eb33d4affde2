overload: recovery from 1.1 of full scale to half of full scale
.include modulator_setup.sp

* 1.1 of full scale until cycle 96, then 0.5
.param input_fraction=0.5
.param overload_fraction=0.6
.param overload_end={96.25*period}

.tran 0.5n {290.5*period}
.option method=gear
.option klu
.option gminsteps=100 srcsteps=100

.control
save v(mismatch) v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)
run
write overload.raw v(mismatch) v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n)
.endc
.end
