wake: enable to the first valid bit
.include ../circuits/modulator.sp
.param period={1/20.48e6}

* Supplies
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* Reference and a small input through their source impedances
vref vref_src 0 0.5
rref vref_src vref 1k
vinp inp_src 0 0.95
vinn inn_src 0 0.85
rinp inp_src inp 100
rinn inn_src inn 100
cinp inp 0 1p
cinn inn 0 1p

* Clock free-running, enable stepped after a sleeping start
vclk clk_src 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
ven enable_src 0 pwl(0 0 {4*period} 0 {4*period+0.5n} {vdd})
ren enable_src enable 50

* Device under test
xmod inp inn vref clk enable bit vdd 0 modulator

* Next stage on bit
xload bit 0 0 vddl vddl bit_load sky130_fd_sc_hd__inv_1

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
