model_step: slew and swing of both integrators after a large step on their capacitor plates

* power the bias generator
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd 0 bias

* drive the inputs at the common mode through the modulator's source impedance
vcmin insrc 0 0.9
rinp insrc inp 100
rinn insrc inn 100
cinp inp 0 1p
cinn inn 0 1p

* hold the bit high and release reset
vbit bitsrc 0 {vdd}
rbit bitsrc bit 200
vbitb bitbsrc 0 0
rbitb bitbsrc bit_b 200
vrst rstsrc 0 0
rrst rstsrc reset 200

* both integrators, each with its capacitor plates off the outputs
xint1 inp inn v1p v1n fb1p fb1n vg1p vg1n cm1 cm1 bit bit_b reset enable vcm ib1 ibd1 vdd 0 integrator1
xint2 v1p v1n v2p v2n fb2p fb2n vg2p vg2n cm2 cm2 bit bit_b reset enable vcm ib2 ibd2 vdd 0 integrator2

* hold the DC operating point from each virtual ground to its output, as in model_ac
lserv1p vg1p v1n 2.8e11
lserv1n vg1n v1p 2.8e11
lserv2p vg2p v2n 3e12
lserv2n vg2n v2p 3e12

* step the plates by 0.5 V differential and back, integrator2 first, then integrator1
* Each step carries a virtual ground far outside the pair's linear range, so the output
* slews into its own load and stops at the end of its swing.
vstep2 step2 0 pwl(0 0 100n 0 101n 0.25 400n 0.25 401n -0.25 700n -0.25 701n 0)
bp2 fb2p_src 0 v = 0.9 + v(step2)
bn2 fb2n_src 0 v = 0.9 - v(step2)
rfb2p fb2p_src fb2p 200
rfb2n fb2n_src fb2n 200
vstep1 step1 0 pwl(0 0 800n 0 801n 0.25 1100n 0.25 1101n -0.25 1400n -0.25)
bp1 fb1p_src 0 v = 0.9 + v(step1)
bn1 fb1n_src 0 v = 0.9 - v(step1)
rfb1p fb1p_src fb1p 200
rfb1n fb1n_src fb1n 200

* load with the quantizer, clock held low
vclk clksrc 0 0
rclk clksrc clk 200
xquantizer v2p v2n clk qbit qbit_b ibq enable vdd 0 quantizer

.option method=gear
.option klu
.tran 0.2n 1400n 0 0.5n

.control
save v(v1p) v(v1n) v(v2p) v(v2n) v(step1) v(step2)
run
write model_step.raw v(v1p) v(v1n) v(v2p) v(v2n) v(step1) v(step2)
.endc
.end
