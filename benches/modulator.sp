modulator: fraction of ones at a DC input, from sleep
.include modulator_setup.sp

.tran 1n {290.5*period}
* Use Gear integration and a 1 ns step limit. The StrongARM can settle the wrong way when one
* step of 0.1 ns or more spans the gated clock's edge, and a 2 ns limit allows such steps.
.option method=gear

.control
save v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write modulator.raw v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
