* whole-modulator testbench
.include ../circuits/modulator.sp

* Stimulus defaults, set again after the include where a testbench differs
.param period={1/20.48e6}
.param input_fraction=0.5
.param enable_time=1n

* Supplies
vsup vdd 0 {vdd}
vload vddl 0 {vdd}

* Reference and input through their source impedances
vref vref_src 0 0.5
rref vref_src vref 1k
vinp inp_src 0 {0.9 + 0.5*input_fraction}
vinn inn_src 0 {0.9 - 0.5*input_fraction}
rinp inp_src inp 100
rinn inn_src inn 100
cinp inp 0 1p
cinn inn 0 1p

* Clock and enable with real edges
vclk clk_src 0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
ven enable_src 0 pwl(0 0 {enable_time} 0 {enable_time+0.5n} {vdd})
ren enable_src enable 50

* Device under test
xmod inp inn vref clk enable bit vdd 0 modulator

* Next stage on bit
xload bit 0 0 vddl vddl bit_load sky130_fd_sc_hd__inv_1
