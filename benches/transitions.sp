transitions: DAC1 charge error per bit transition, from the first integrator's drift
.param tclk={1/20.48e6}
.param tedge=5n
.param tswitch={tedge+76*tclk}

* split the supplies per block
Vsup vdd 0 {vdd}
Vl vdd_l 0 {vdd}

* drive clock and enable
Vclk clk_src 0 PULSE(0 {vdd} {tedge} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Rclk clk_src clk_in 50
Ven enable_src 0 PWL(0 0 20n 0 20.5n {vdd})
Ren enable_src enable 50

* bias, clocking and reference as in the modulator
Vref vref_src 0 0.5
Rref vref_src vref 1k
Xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd 0 bias
Xclocking clk_in enable bgood qclk reset ready vdd 0 clocking

* hold the first integrator's input at the common mode
Vin in_src 0 0.9
Rinp in_src inp 100
Rinn in_src inn 100
Cinp inp 0 1p
Cinn inn 0 1p

* both integrators, each loaded as in the modulator
Xint1 inp inn v1p v1n v1p v1n vg1p vg1n cm1 cm1 bit bit_b reset enable vcm ib1 ibd1 vdd 0 integrator1
Xint2 v1p v1n v2p v2n v2p v2n vg2p vg2n cm2 cm2 bit bit_b reset enable vcm ib2 ibd2 vdd 0 integrator2
Cv2p v2p 0 50f
Cv2n v2n 0 50f

* drive the quantizer input like integrator2's output (2 kOhm, 100 fF)
* The sign changes on falling edges: every period until tswitch, then every second period,
* so both segments hold as many ones as zeros and differ only in transitions.
Vfast fast 0 PULSE(-10m 10m {tedge+tclk/2} 1n 1n {tclk-1n} {2*tclk})
Vslow slow 0 PULSE(-10m 10m {tedge+tclk/2} 1n 1n {2*tclk-1n} {4*tclk})
Vwindow window 0 PWL(0 1 {tswitch} 1 {tswitch+1n} 0)
Bp source_p 0 V = 0.9 + 0.5*(v(fast)*v(window) + v(slow)*(1 - v(window)))
Bn source_n 0 V = 0.9 - 0.5*(v(fast)*v(window) + v(slow)*(1 - v(window)))
Rp source_p q2p 2k
Rn source_n q2n 2k
Cp q2p 0 100f
Cn q2n 0 100f
Xq q2p q2n qclk bit bit_b ibq enable vdd 0 quantizer

* next stage on bit
Xout bit 0 0 vdd_l vdd_l bit_out sky130_fd_sc_hd__inv_1

.option method=gear
.option klu
.option gminsteps=100 srcsteps=100

.tran 0.5n {tedge+116.5*tclk}

.control
save v(clk_in) v(qclk) v(reset) v(bit) v(bit_b) v(v1p) v(v1n)
run
write transitions.raw v(clk_in) v(qclk) v(reset) v(bit) v(bit_b) v(v1p) v(v1n)
.endc
.end
