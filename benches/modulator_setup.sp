* whole-modulator testbench
.include ../circuits/modulator.sp

* Stimulus defaults, set again after the include where a testbench differs
.param period={1/20.48e6}
.param input_fraction=0.5
.param enable_time=1n
.param enable_rise=0.5n
.param supply_start=1
.param supply_ramp=1n
.param clock_stop=1
.param clock_restart=2
.param clock_stop_level=0
.param enable_fall=1
.param enable_again=2
.param sine_amplitude=0
.param sine_frequency=10k
.param overload_fraction=0
.param overload_end=1

* Supplies, constant unless a testbench ramps them from supply_start
vsup vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vload vddl 0 {vdd}

* Reference and input through their source impedances
* The input is input_fraction of full scale plus a sine of sine_amplitude of full scale, and
* overload_fraction more until overload_end.
vref vref_src 0 0.5
rref vref_src vref 1k
vinp inp_sine 0 sin({0.9 + 0.5*input_fraction} {0.5*sine_amplitude} {sine_frequency})
vinn inn_sine 0 sin({0.9 - 0.5*input_fraction} {-0.5*sine_amplitude} {sine_frequency})
vovp inp_src inp_sine pwl(0 {0.5*overload_fraction} {overload_end} {0.5*overload_fraction} {overload_end+1n} 0)
vovn inn_src inn_sine pwl(0 {-0.5*overload_fraction} {overload_end} {-0.5*overload_fraction} {overload_end+1n} 0)
rinp inp_src inp 100
rinn inn_src inn 100
cinp inp 0 1p
cinn inn 0 1p

* Clock and enable with real edges
* The clock stops at clock_stop_level from clock_stop to clock_restart, both placed in a phase of
* that level. Enable falls at enable_fall and rises again at enable_again.
vclk clk_free 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
vgap clk_gap 0 pwl(0 1 {clock_stop} 1 {clock_stop+1n} 0 {clock_restart} 0 {clock_restart+1n} 1)
bclk clk_src 0 v = v(clk_free) * v(clk_gap) + {vdd*clock_stop_level} * (1 - v(clk_gap))
rclk clk_src clk 50
ven enable_src 0 pwl(0 0 {enable_time} 0 {enable_time+enable_rise} {vdd}
+ {enable_fall} {vdd} {enable_fall+enable_rise} 0 {enable_again} 0 {enable_again+enable_rise} {vdd})
ren enable_src enable 50

* Device under test
xmod inp inn vref clk enable bit ready vdd 0 modulator

* Mark a mismatch run in the raw file, for the dead band of the decision check
vmismatch mismatch 0 {MC_MM_SWITCH}

* Next stage on bit and on ready
xload bit 0 0 vddl vddl bit_load sky130_fd_sc_hd__inv_1
xload_ready ready 0 0 vddl vddl ready_load sky130_fd_sc_hd__inv_1
