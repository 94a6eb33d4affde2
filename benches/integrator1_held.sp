* first integrator with the bit held, for its DC and noise benches
* power the bias generator
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k

* close the bias loop
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd 0 bias

* drive a differential input at the common mode through the source impedance
vcmin insrc 0 0.9
vdm dm 0 dc 0 ac 1
ep psrc insrc dm 0 0.5
en nsrc insrc dm 0 -0.5
rinp psrc inp 500
rinn nsrc inn 500

* hold the bit high and release reset
vbit bitsrc 0 {vdd}
rbit bitsrc bit 200
vbitb bitbsrc 0 0
rbitb bitbsrc bit_b 200
vrst rstsrc 0 0
rrst rstsrc reset 200

* close the integrator's loops
xint1 inp inn v1p v1n v1p v1n vgp vgn cm1 cm1 bit bit_b reset enable vcm ib1 ibd1 vdd 0 integrator1

* hold the DC operating point
* C1 is open at DC, so the static DAC current would rail the outputs. Ideal
* inductors across C1 close the loop at DC as the reset switches would, and
* resonate with C1 near 0.1 Hz. They are noiseless and two decades below the band,
* and at DC they carry whatever DAC1 current the input does not balance.
lservp vgp v1n 2.8e11
lservn vgn v1p 2.8e11

* load with integrator2, held in reset so that it has an operating point
vrst2 rst2src 0 {vdd}
rrst2 rst2src reset2 200
xint2 v1p v1n v2p v2n v2p v2n vg2p vg2n cm2 cm2 bit bit_b reset2 enable vcm ib2 ibd2 vdd 0 integrator2

* sink the quantizer bias current
xlq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
