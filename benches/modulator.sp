modulator: fraction of ones at a DC input, from sleep
.include modulator_setup.sp

.tran 0.5n {290.5*period}
* Use Gear integration and a 0.5 ns step limit. The StrongARM can settle the wrong way inside
* one long step across the gated clock's edge, which a 1 ns limit still allowed at fast.
.option method=gear

.control
save v(mismatch) v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write modulator.raw v(mismatch) v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
