modulator: fraction of ones at a DC input, from sleep
.include modulator_setup.sp

.tran 0.5n {290.5*period}
* Use Gear integration and a 0.5 ns step limit. The StrongARM can settle the wrong way inside
* one long step across the gated clock's edge, which a 1 ns limit still allowed at fast.
.option method=gear

* Solve with KLU, which took 22 to 38% less CPU time than the sparse solver and made the same
* decisions up to the first near tie. Its operating point can need gmin or source stepping. Leave
* bypass off: within 26 cycles it moved v2 by up to 20 mV from a run under a 0.1 ns limit.
.option klu
* Step gmin in spice3's way when Newton fails on the sleeping operating point. KLU's own dynamic
* gmin and source stepping failed on some corners and samples, which left ngspice's transient
* fallback, and that can leave latches unsettled.
.option gminsteps=100 srcsteps=100

.control
save v(mismatch) v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write modulator.raw v(mismatch) v(clk) v(enable) v(bit) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
