offset: input offset of the first integrator with DAC1 toggling

* power the bias generator
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k

* close the bias loop
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd 0 bias

* drive zero differential input at the common mode
vin insrc 0 0.9
rinp insrc inp 500
rinn insrc inn 500

* toggle the bit every 48.828 ns clock period, 0.5 ns edges
vbit bitsrc 0 pulse(0 {vdd} 0 0.5n 0.5n 48.328125n 97.65625n)
rbit bitsrc bit 200
vbitb bitbsrc 0 pulse({vdd} 0 0 0.5n 0.5n 48.328125n 97.65625n)
rbitb bitbsrc bit_b 200

* release reset after 100 ns
vrst rstsrc 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
rrst rstsrc reset 200

* close the integrator's loops
xint1 inp inn v1p v1n v1p v1n vgp vgn cm1 cm1 bit bit_b reset enable vcm ib1 ibd1 vdd 0 integrator1

* load with integrator2, held in reset so that it stays at its operating point
vrst2 rst2src 0 {vdd}
rrst2 rst2src reset2 200
xint2 v1p v1n v2p v2n v2p v2n vg2p vg2n cm2 cm2 bit bit_b reset2 enable vcm ib2 ibd2 vdd 0 integrator2

* sink the quantizer bias current
xlq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Solve with KLU, which gave the same offset at a quarter less CPU time
.option klu

.control
save v1p v1n
echo "transient, 3.1 us"
tran 0.2n 3.13u 0 1n

* average v1 over two bit periods, early and late, 20 bit periods apart
let v1 = v(v1p) - v(v1n)
meas tran v1_early_v avg v1 from=0.9765625u to=1.171875u
meas tran v1_late_v avg v1 from=2.9296875u to=3.125u

* refer the drift to the input with the nominal Rin and C1
let drift = (v1_late_v - v1_early_v) / 1.953125e-6
let offset = 1e3 * 50e3 * 9e-12 * drift
echo "offset_mv = $&offset"
.endc
.end
