integrator2_loops: differential and CMFB loop gain of the second integrator

* power the bias generator
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k

* close the bias loop
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd 0 bias

* drive v1 at the common mode through the first integrator's output impedance
vin v1src 0 0.9
rv1p v1src v1p 200
rv1n v1src v1n 200

* hold the bit high and release reset
vbit bitsrc 0 {vdd}
rbit bitsrc bit 200
vbitb bitbsrc 0 0
rbitb bitbsrc bit_b 200
vrst rstsrc 0 0
rrst rstsrc reset 200

* probe both break points of the integrator
xint2 v1p v1n v2p v2n fbp fbn vgp vgn cmo cmg bit bit_b reset enable vcm ib2 ibd2 vdd 0 integrator2
vpdp fbp v2p dc 0 ac 0
vpdn fbn v2n dc 0 ac 0
ipdp 0 v2p dc 0 ac 0
ipdn 0 v2n dc 0 ac 0
vpcm cmg cmo dc 0 ac 0
ipcm 0 cmo dc 0 ac 0

* hold the DC operating point
* C2 is open at DC, so the static DAC current would rail the outputs. Ideal
* inductors across the Rz and C2 branch close the loop at DC, and resonate
* with C2 near 0.1 Hz, far below the crossover.
lservp vgp fbn 3e12
lservn vgn fbp 3e12

* load with the quantizer, clock held low
vclk clksrc 0 0
rclk clksrc clk 200
xquantizer v2p v2n clk qbit qbit_b ibq enable vdd 0 quantizer

* sink the first integrator's bias currents
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl2 ibd1 ibd1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
save v2p v2n fbp fbn cmo cmg vpdp#branch vpdn#branch vpcm#branch
echo "solving the operating point"
op
let v2cm = (v(v2p) + v(v2n)) / 2
echo "v2_cm_v = $&v2cm"

* inject a differential voltage
echo "differential loop, voltage injection"
alter vpdp acmag = 1
alter vpdn acmag = 1
alter @vpdn[acphase] = 180
ac dec 20 1 10g
let vdp = v(v2p) - v(v2n)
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
write integrator2_loops.raw tv_diff ti_diff tv_cm ti_cm
.endc
.end
