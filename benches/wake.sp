wake: enable to the first valid bit
.include modulator_setup.sp

* Raise enable after four sleeping cycles, with a small input
.param enable_time={4*period}
.param input_fraction=0.1

* Stop the clock before enable and restart it clock_delay periods after, when asked
* The first edge after the restart comes clock_delay + 0.5 periods after enable.
.param clock_delay=0
.param clock_stop={clock_delay > 0 ? 3.25*period : 1}
.param clock_restart={clock_delay > 0 ? (4 + clock_delay)*period + period/4 : 2}

* Stop 52.5 periods after enable. A wake at the 2 us limit still leaves the ten settled periods of
* the final window, with one to spare.
.tran 0.5n {56.5*period}
* Use Gear integration and a 0.5 ns step limit. The StrongARM can settle the wrong way inside
* one long step across the gated clock's edge, which a 1 ns limit still allowed at fast.
.option method=gear

* Solve with KLU, and leave bypass off: at typical bypass read wake_us two periods late and
* sleep_ua 4 to 16% low.
.option klu
* Step gmin in spice3's way when Newton fails on the sleeping operating point. KLU's own dynamic
* gmin and source stepping failed on some corners and samples, which left ngspice's transient
* fallback, and that can leave latches unsettled.
.option gminsteps=100 srcsteps=100

.control
save v(clk) v(enable) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write wake.raw v(clk) v(enable) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
