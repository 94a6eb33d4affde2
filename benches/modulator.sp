modulator: fraction of ones at a DC input, from sleep
.include modulator_setup.sp

.tran 2n {290.5*period}
* Use Gear integration, because the trapezoidal rule can flip a StrongARM decision
* once its steps grow. The 2 ns step limit cuts the run time by a third against 1 ns.
.option method=gear

.control
save v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write modulator.raw v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
