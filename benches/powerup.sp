powerup: conversion after a supply ramp with enable tied high
.include modulator_setup.sp

* Ramp the supply from 0 V in 0.5 us, with enable rising with it
.param supply_start=0
.param supply_ramp=0.5u
.param enable_time=1p
.param enable_rise=0.5u

* Force the sequencer's power-up state
* Each dfrtp_1 keeps Q on a_1108_47# and D on a_761_289#, with a_1283_21# and a_543_47#
* their complements. With released=1 every stage powers up set, so that reset would fall
* at once unless bias-good clears the sequencer; with released=0 every stage powers up clear.
.param released=1
.ic v(xmod.xclocking.xsync1.a_1108_47#)={0.3*released} v(xmod.xclocking.xsync1.a_1283_21#)={0.3*(1-released)} v(xmod.xclocking.xsync1.a_761_289#)={0.3*released} v(xmod.xclocking.xsync1.a_543_47#)={0.3*(1-released)}
.ic v(xmod.xclocking.xsync2.a_1108_47#)={0.3*released} v(xmod.xclocking.xsync2.a_1283_21#)={0.3*(1-released)} v(xmod.xclocking.xsync2.a_761_289#)={0.3*released} v(xmod.xclocking.xsync2.a_543_47#)={0.3*(1-released)}
.ic v(xmod.xclocking.xcount3.a_1108_47#)={0.3*released} v(xmod.xclocking.xcount3.a_1283_21#)={0.3*(1-released)} v(xmod.xclocking.xcount3.a_761_289#)={0.3*released} v(xmod.xclocking.xcount3.a_543_47#)={0.3*(1-released)}
.ic v(xmod.xclocking.xcount4.a_1108_47#)={0.3*released} v(xmod.xclocking.xcount4.a_1283_21#)={0.3*(1-released)} v(xmod.xclocking.xcount4.a_761_289#)={0.3*released} v(xmod.xclocking.xcount4.a_543_47#)={0.3*(1-released)}
.ic v(xmod.xclocking.xcount5.a_1108_47#)={0.3*released} v(xmod.xclocking.xcount5.a_1283_21#)={0.3*(1-released)} v(xmod.xclocking.xcount5.a_761_289#)={0.3*released} v(xmod.xclocking.xcount5.a_543_47#)={0.3*(1-released)}
.ic v(xmod.xclocking.xcount6.a_1108_47#)={0.3*released} v(xmod.xclocking.xcount6.a_1283_21#)={0.3*(1-released)} v(xmod.xclocking.xcount6.a_761_289#)={0.3*released} v(xmod.xclocking.xcount6.a_543_47#)={0.3*(1-released)}
.ic v(xmod.xclocking.xdone.a_1108_47#)={0.3*released} v(xmod.xclocking.xdone.a_1283_21#)={0.3*(1-released)} v(xmod.xclocking.xdone.a_761_289#)={0.3*released} v(xmod.xclocking.xdone.a_543_47#)={0.3*(1-released)}

* Run to three periods past the 161st rising edge after enable, for 128 bits after 32
.tran 0.5n {168.5*period} uic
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
