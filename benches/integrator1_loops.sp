integrator1_loops: differential and CMFB loop gain of the first integrator
.include ../circuits/bias.sp
.include ../circuits/integrator2.sp

* power the bias generator
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k

* close the bias loop
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd 0 bias

* drive the inputs at the common mode
vin insrc 0 0.9
rinp insrc inp 500
rinn insrc inn 500

* hold the bit high and release reset
vbit bitsrc 0 {vdd}
rbit bitsrc bit 200
vbitb bitbsrc 0 0
rbitb bitbsrc bit_b 200
vrst rstsrc 0 0
rrst rstsrc reset 200

* probe both break points of the integrator
xint1 inp inn v1p v1n fbp fbn vgp vgn cmo cmg bit bit_b reset enable vcm ib1 ibd1 vdd 0 integrator1
vpdp fbp v1p dc 0 ac 0
vpdn fbn v1n dc 0 ac 0
ipdp 0 v1p dc 0 ac 0
ipdn 0 v1n dc 0 ac 0
vpcm cmg cmo dc 0 ac 0
ipcm 0 cmo dc 0 ac 0

* hold the DC operating point
* C1 is open at DC, so the static DAC current would rail the outputs. Ideal
* inductors across C1 close the loop at DC as the reset switches would, and
* resonate with C1 near 0.1 Hz, far below the crossover.
lservp vgp fbn 2.8e11
lservn vgn fbp 2.8e11

* load with integrator2
* Integrator2 is held in reset so that it has an operating point with the bit
* held. Above 1 MHz its C2 is a short either way, so v1 sees the same load.
vrst2 rst2src 0 {vdd}
rrst2 rst2src reset2 200
xint2 v1p v1n v2p v2n v2p v2n vg2p vg2n cm2 cm2 bit bit_b reset2 enable vcm ib2 ibd2 vdd 0 integrator2

* sink the quantizer bias current
xlq ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v1p v1n fbp fbn cmo cmg vpdp#branch vpdn#branch vpcm#branch
echo "solving the operating point"
op
let v1cm = (v(v1p) + v(v1n)) / 2
echo "v1_cm_v = $&v1cm"

* inject a differential voltage
echo "differential loop, voltage injection"
alter vpdp acmag = 1
alter vpdn acmag = 1
alter @vpdn[acphase] = 180
ac dec 20 1 10g
let vdp = v(v1p) - v(v1n)
let vdq = v(fbp) - v(fbn)

* inject a differential current
echo "differential loop, current injection"
alter vpdp acmag = 0
alter vpdn acmag = 0
alter ipdp acmag = 1
alter ipdn acmag = 1
alter @ipdn[acphase] = 180
ac dec 20 1 10g
let idq = -(i(vpdp) - i(vpdn)) / 2

* inject a voltage at the CMFB break
echo "CMFB loop, voltage injection"
alter ipdp acmag = 0
alter ipdn acmag = 0
alter vpcm acmag = 1
ac dec 20 1 10g
let vcp = v(cmo)
let vcq = v(cmg)

* inject a current at the CMFB break
echo "CMFB loop, current injection"
alter vpcm acmag = 0
alter ipcm acmag = 1
ac dec 20 1 10g
let icq = -i(vpcm)

* keep the return ratios of both injections at each break
let tv_diff = -ac1.vdp / ac1.vdq
let ti_diff = (1 - ac2.idq) / ac2.idq
let tv_cm = -ac3.vcp / ac3.vcq
let ti_cm = (1 - icq) / icq
write integrator1_loops.raw tv_diff ti_diff tv_cm ti_cm
.endc
.end
