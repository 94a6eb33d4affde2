wake: enable to the first valid bit
.include modulator_setup.sp

* Raise enable after four sleeping cycles, with a small input
.param enable_time={4*period}
.param input_fraction=0.1

.tran 2n {104.5*period}
* Use Gear integration, because the trapezoidal rule can flip a StrongARM decision
* once its steps grow. The 2 ns step limit cuts the run time by a third against 1 ns.
.option method=gear

.control
save v(clk) v(enable) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write wake.raw v(clk) v(enable) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
