model_quantizer: sampling to DAC edge, decision delay, trip point and hysteresis of the quantizer
.param tclk={1/20.48e6}
.param tedge=5n
.param tramp={tedge+24*tclk}
.param tstop={tramp+26*tclk}

* split the supplies per block
vq vdd_q 0 {vdd}
vc vdd_c 0 {vdd}
vb vdd_b 0 {vdd}
vl vdd_l 0 {vdd}

* drive clock and enable as the quantizer bench does
vclk clk_src 0 pulse(0 {vdd} {tedge} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_src clk_in 100
ven enable_src 0 pwl(0 0 20n 0 20.5n {vdd})
ren enable_src enable 1k

* load the bias cell with the other consumers' diodes
vref vref_src 0 0.5
rref vref_src vref 1k
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd_b 0 bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd3 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd4 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate the clock and load the reset
xclocking clk_in enable bgood clk reset ready vdd_c 0 clocking
creset reset 0 200f

* drive v2 like integrator2's output (2 kOhm, 100 fF)
* The sign alternates at every falling edge (+10 mV sampled on odd edges), then a ramp of
* 50 uV a cycle crosses zero upwards and downwards.
valternate alternate 0 pulse(-10m 10m {tedge+tclk/2} 1n 1n {tclk-1n} {2*tclk})
vwindow window 0 pwl(0 1 {tramp} 1 {tramp+1n} 0)
vramp ramp 0 pwl(0 0 {tramp} 0 {tramp+1n} -2m {tramp+2*tclk} -0.25m {tramp+12*tclk} 0.25m
+ {tramp+14*tclk} 2m {tramp+16*tclk} 0.25m {tramp+26*tclk} -0.25m)
bp source_p 0 v = 0.9 + 0.5*(v(alternate)*v(window) + v(ramp))
bn source_n 0 v = 0.9 - 0.5*(v(alternate)*v(window) + v(ramp))
rp source_p v2p 2k
rn source_n v2n 2k
cp v2p 0 100f
cn v2n 0 100f

xq v2p v2n clk bit bit_b ibq enable vdd_q 0 quantizer

* load bit with both DACs' switch gates and an inverter of the output buffer's size
vvg vg 0 0.9
xlp vg bit vg vdd_l sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln vg bit vg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb vg bit_b vg vdd_l sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnb vg bit_b vg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoutp bit_out bit vdd_l vdd_l sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xoutn bit_out bit 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82

* Use Gear integration and the 0.5 ns step limit of the modulator benches
.option method=gear
.option klu

.tran 0.5n {tstop} 0 0.5n

.control
save v(clk) v(xq.srq) v(bit) v(bit_b) v(ramp)
run
write model_quantizer.raw v(clk) v(xq.srq) v(bit) v(bit_b) v(ramp)
.endc
.end
