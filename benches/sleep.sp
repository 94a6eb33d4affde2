sleep: supply current in sleep after each way of entering it
.include modulator_setup.sp

* Sequences
* 0 and 1: enable rises, the channel converts for a few cycles, the clock stops low (0) or high (1)
* and enable falls two cycles later. 2: asleep from the start with the clock stopped low, started
* from the intended sleeping state. 3: the same, started with every bias loop that could hold
* itself on in sleep latched on. 4 and 5: the supply ramps with enable low and the clock high, the
* clock gate's latch starting open (4) or closed (5). With rewake=1 enable rises once more after
* the sleep window, with the clock running, and the run goes on for 64 cycles.
.param sequence=0
.param rewake=0
.param converting={sequence <= 1}
.param ramping={sequence >= 4}
.param input_fraction=0.1
.param sleep_end={converting ? 47*period : 40*period}

.param enable_time={converting ? 1n : (rewake ? sleep_end : 1)}
.param enable_fall={converting ? 22*period : 1.5}
.param enable_again={converting && rewake ? sleep_end : 2}
.param clock_stop_level={sequence == 1 || ramping}
.param clock_stop={((converting ? 20 : 0) + (clock_stop_level ? 0.75 : 0.25))*period}
.param clock_restart={rewake ? sleep_end + (clock_stop_level ? 0.75 : 0.25)*period : 2}
.param supply_start={ramping ? 0 : 1}
.param supply_ramp={ramping ? 0.5u : 1n}

* Start each bias loop from its intended or its latched state
* The operating point holds these nodes and the transient releases them at time zero, because
* ngspice takes no expression in a node set.
.param latched={sequence == 3}
.param pbias_start={latched ? 0.27 : vdd*supply_start}
.param vcn_start={latched ? 1.08 : 0}
.ic v(xmod.xint1.pbias)={pbias_start} v(xmod.xint1.vcn)={vcn_start}
.ic v(xmod.xint2.pbias)={pbias_start} v(xmod.xint2.vcn)={vcn_start}

* Start the clock gate's latch open or closed at power-up, and closed otherwise
* a_642_307# holds the latched enable and a_476_413# its complement.
.param gate_open={sequence == 4}
.param gate_start={ramping ? 0.3*gate_open : 0}
.param gate_start_b={ramping ? 0.3*(1 - gate_open) : vdd}
.ic v(xmod.xclocking.xgate.a_642_307#)={gate_start} v(xmod.xclocking.xgate.a_476_413#)={gate_start_b}

* Use Gear integration and a 0.5 ns step limit for a wake, as the modulator bench does. Elsewhere
* 5 ns is enough, because no sleep figure rests on a decision. In sequences 0 and 1 the sleep
* current under 5 ns was within 1% of that under 0.5 ns, and within 10% at slow, where it is 0.3 nA.
.param step={rewake ? 0.5n : 5n}
.tran {step} {sleep_end + (rewake ? 64*period : 0)}
.option method=gear

* Solve with KLU, as the wake bench does, and leave bypass off
.option klu
* Step gmin in spice3's way when Newton fails on the sleeping operating point. KLU's own dynamic
* gmin and source stepping failed on some corners and samples, which left ngspice's transient
* fallback, and that can leave latches unsettled.
.option gminsteps=100 srcsteps=100

.control
save v(clk) v(enable) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write sleep.raw v(clk) v(enable) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
