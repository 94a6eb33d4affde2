powerup: conversion after a supply ramp with enable tied high
.include modulator_setup.sp

* Ramp the supply from 0 V in 0.5 us, with enable rising with it
.param supply_start=0
.param supply_ramp=0.5u
.param enable_time=1p
.param enable_rise=0.5u

* Force the sequencer's power-up state
* Each stage keeps its data on m and q, with mb and s their complements. With released=1 the
* stages power up at 0001, so that reset would fall at once unless bias-good clears the
* sequencer; with released=0 they power up at 0000.
.param released=1
.ic v(xmod.xclocking.xstage1.m)=0 v(xmod.xclocking.q1)=0 v(xmod.xclocking.xstage1.mb)=0.3 v(xmod.xclocking.xstage1.s)=0.3
.ic v(xmod.xclocking.xstage2.m)=0 v(xmod.xclocking.q2)=0 v(xmod.xclocking.xstage2.mb)=0.3 v(xmod.xclocking.xstage2.s)=0.3
.ic v(xmod.xclocking.xstage3.m)=0 v(xmod.xclocking.q3)=0 v(xmod.xclocking.xstage3.mb)=0.3 v(xmod.xclocking.xstage3.s)=0.3
.ic v(xmod.xclocking.xstage4.m)={0.3*released} v(xmod.xclocking.q4)={0.3*released} v(xmod.xclocking.xstage4.mb)={0.3*(1-released)} v(xmod.xclocking.xstage4.s)={0.3*(1-released)}

* Run to three periods past the 97th rising edge after enable, for 64 bits after 32
.tran 0.5n {104.5*period} uic
* Use Gear integration and a 0.5 ns step limit. The StrongARM can settle the wrong way inside
* one long step across the gated clock's edge, which a 1 ns limit still allowed at fast.
.option method=gear

* Solve with KLU, as the modulator bench does. Every node starts at 0 V, so no operating point is solved.
.option klu

.control
save v(mismatch) v(clk) v(enable) v(bit) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
run
write modulator.raw v(mismatch) v(clk) v(enable) v(bit) v(xmod.reset) v(xmod.v1p) v(xmod.v1n) v(xmod.v2p) v(xmod.v2n) i(vsup)
.endc
.end
