quantizer decision delay and hysteresis
.param tclk=48.828125n
.param tedge=5n
.param tramp={tedge+43.5*tclk}
.param tsleep={tramp+29*tclk}

* split the supplies per block
Vq vdd_q 0 {vdd}
Vc vdd_c 0 {vdd}
Vb vdd_b 0 {vdd}
Vl vdd_l 0 {vdd}

* drive clock and enable
* Enable is low for the first 20 ns, so that the run starts from sleep.
Vclk clk_src 0 PULSE(0 {vdd} {tedge} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Rclk clk_src clk_in 100
Ven enable_src 0 PWL(0 0 20n 0 20.5n {vdd} {tsleep} {vdd} {tsleep+0.5n} 0)
Ren enable_src enable 1k

* load the bias cell with the other consumers' diodes
Vref vref_src 0 0.5
Rref vref_src vref 1k
Xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd_b 0 bias
XD1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD3 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD4 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate the clock and load the reset
Xclocking clk_in enable bgood clk reset ready vdd_c 0 clocking
Creset reset 0 200f $ reset switch gates of both integrators

* drive v2 like integrator2's output (2 kOhm, 100 fF)
* The sign alternates at every falling edge (+10 mV sampled on odd edges), then a slow ramp crosses zero both ways.
Valternate alternate 0 PULSE(-10m 10m {tedge+tclk/2} 1n 1n {tclk-1n} {2*tclk})
Vwindow window 0 PWL(0 1 {tramp} 1 {tramp+1n} 0)
Vramp ramp 0 PWL(0 0 {tramp} 0 {tramp+1n} -2m {tramp+2*tclk} -0.25m {tramp+12*tclk} 0.25m
+ {tramp+14*tclk} 2m {tramp+16*tclk} 0.25m {tramp+26*tclk} -0.25m {tramp+28*tclk} -2m)
Bp source_p 0 V = 0.9 + 0.5*(v(alternate)*v(window) + v(ramp))
Bn source_n 0 V = 0.9 - 0.5*(v(alternate)*v(window) + v(ramp))
Rp source_p v2p 2k
Rn source_n v2n 2k
Cp v2p 0 100f
Cn v2n 0 100f

Xq v2p v2n clk bit bit_b ibq enable vdd_q 0 quantizer

* load bit with both DACs' switch gates and the output inverter
Vvg vg 0 0.9
XLp vg bit vg vdd_l sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLn vg bit vg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLpb vg bit_b vg vdd_l sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLnb vg bit_b vg 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout bit 0 0 vdd_l vdd_l bit_out sky130_fd_sc_hd__inv_1

* Use Gear integration, because the trapezoidal rule under the default step control can resolve the StrongARM
* the wrong way.
.option method=gear

* Solve with KLU, which gave every figure to the printed digits at a sixth less CPU time
.option klu

.save v(clk_in) v(xq.srq) v(bit) v(bit_b) v(ramp) v(reset) i(vq) i(vc)
.tran 0.5n {tsleep+10*tclk}

* measure the delay over four edges of each sign
.meas tran edge36 trig v(clk_in) val={vdd/2} rise=1 td={tedge+36*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+36*tclk-2n}
.meas tran edge37 trig v(clk_in) val={vdd/2} rise=1 td={tedge+37*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+37*tclk-2n}
.meas tran edge38 trig v(clk_in) val={vdd/2} rise=1 td={tedge+38*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+38*tclk-2n}
.meas tran edge39 trig v(clk_in) val={vdd/2} rise=1 td={tedge+39*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+39*tclk-2n}
.meas tran edge40 trig v(clk_in) val={vdd/2} rise=1 td={tedge+40*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+40*tclk-2n}
.meas tran edge41 trig v(clk_in) val={vdd/2} rise=1 td={tedge+41*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+41*tclk-2n}
.meas tran edge42 trig v(clk_in) val={vdd/2} rise=1 td={tedge+42*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+42*tclk-2n}
.meas tran edge43 trig v(clk_in) val={vdd/2} rise=1 td={tedge+43*tclk-2n} targ v(xq.srq) val={vdd/2} cross=1 td={tedge+43*tclk-2n}
.meas tran delay_ns param='1e9*max(max(max(edge36,edge37),max(edge38,edge39)),max(max(edge40,edge41),max(edge42,edge43)))'

* check bit after a positive and after a negative sample
.meas tran bit_one_v find v(bit) at={tedge+41.75*tclk}
.meas tran bit_zero_v find v(bit) at={tedge+42.75*tclk}

* measure the bit and bit_b crossing on both edges
.meas tran bit_rise_cross_v find v(bit) when v(bit)=v(bit_b) td={tedge+41*tclk} cross=1
.meas tran bit_fall_cross_v find v(bit) when v(bit)=v(bit_b) td={tedge+42*tclk} cross=1
.meas tran bit_rise_at trig v(bit) val={vdd/2} td={tedge+41*tclk} rise=1 targ v(bit_b) val={vdd/2} td={tedge+41*tclk} fall=1
.meas tran bit_fall_at trig v(bit) val={vdd/2} td={tedge+42*tclk} fall=1 targ v(bit_b) val={vdd/2} td={tedge+42*tclk} rise=1
.meas tran skew_ps param='1e12*max(abs(bit_rise_at),abs(bit_fall_at))'

* estimate hysteresis from the flips on the ramp
* The ramp moves 50 uV a cycle near zero, so the figure is an upper bound with that resolution.
.meas tran input_up find v(ramp) when v(xq.srq)={vdd/2} rise=1 td={tramp+tclk}
.meas tran input_down find v(ramp) when v(xq.srq)={vdd/2} fall=1 td={tramp+14*tclk}
.meas tran hysteresis_mv param='1e3*(input_up-input_down)'

* time the reset release from the clk_in edge that releases it
* The clk_in edges lie on the period grid of the first one, so the releasing edge is the last grid point before reset falls.
.meas tran clk_first when v(clk_in)={vdd/2} rise=1
.meas tran reset_fall when v(reset)={vdd/2} fall=1
.meas tran reset_release_ns param='1e9*(reset_fall-clk_first-floor((reset_fall-clk_first)/tclk)*tclk)'

* measure supply current, active and asleep
.meas tran quantizer_avg avg i(vq) from={tedge+36*tclk} to={tedge+44*tclk}
.meas tran clocking_avg avg i(vc) from={tedge+36*tclk} to={tedge+44*tclk}
.meas tran quantizer_sleep_avg avg i(vq) from={tsleep+5*tclk} to={tsleep+10*tclk}
.meas tran clocking_sleep_avg avg i(vc) from={tsleep+5*tclk} to={tsleep+10*tclk}
.meas tran quantizer_ua param='-1e6*quantizer_avg'
.meas tran clocking_ua param='-1e6*clocking_avg'
.meas tran sleep_ua param='-1e6*(quantizer_sleep_avg+clocking_sleep_avg)'

.end
