model_ac: transfers, DAC currents and input noise of both integrators, bit held high

* power the bias generator
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd 0 bias

* drive a differential input through the modulator's source impedance
* The DC input is full scale, which balances DAC1 with the bit held high, so OTA1 carries no
* DC output current, as on average in conversion.
vcmin insrc 0 0.9
vdm dm 0 dc 1 ac 1
ep psrc insrc dm 0 0.5
en nsrc insrc dm 0 -0.5
rinp psrc inp 100
rinn nsrc inn 100
cinp inp 0 1p
cinn inn 0 1p

* hold the bit high and release reset
vbit bitsrc 0 {vdd}
rbit bitsrc bit 200
vbitb bitbsrc 0 0
rbitb bitbsrc bit_b 200
vrst rstsrc 0 0
rrst rstsrc reset 200

* both integrators as in the modulator
xint1 inp inn v1p v1n v1p v1n vg1p vg1n cm1 cm1 bit bit_b reset enable vcm ib1 ibd1 vdd 0 integrator1
xint2 v1p v1n v2p v2n v2p v2n vg2p vg2n cm2 cm2 bit bit_b reset enable vcm ib2 ibd2 vdd 0 integrator2

* hold the DC operating point
* C1 and C2 are open at DC, so the static DAC currents would rail the outputs. Ideal inductors
* from each virtual ground to its output close the loops at DC and resonate near 0.1 Hz. At DC
* they carry the DAC currents, which the operating point reads from them.
lserv1p vg1p v1n 2.8e11
lserv1n vg1n v1p 2.8e11
lserv2p vg2p v2n 3e12
lserv2n vg2n v2p 3e12

* load with the quantizer, clock held low
vclk clksrc 0 0
rclk clksrc clk 200
xquantizer v2p v2n clk qbit qbit_b ibq enable vdd 0 quantizer

* measure one unit of each passive on its own, biased near the common mode, and the
* compensation and sense capacitors that load each output
vra ra 0 0.95
vrb rb 0 0.85
xrin ra rb 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
vr2a r2a 0 0.95
xr2 r2a rb 0 sky130_fd_pr__res_high_po w=1.41 l=85.63
vrza rza 0 0.95
xrz rza rb 0 sky130_fd_pr__res_high_po w=1.41 l=94.32
vc1 c1a 0 dc 0.9 ac 1
xc1 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39
vc2 c2a 0 dc 0.9 ac 1
xc2 c2a 0 sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25
vcc1 cc1a 0 dc 0.9 ac 1
xcc1 cc1a 0 sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6
vcs1 cs1a 0 dc 0.9 ac 1
xcs1 cs1a 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vcc2 cc2a 0 dc 0.9 ac 1
xcc2 cc2a 0 sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
vcs2 cs2a 0 dc 0.9 ac 1
xcs2 cs2a 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
echo "solving the operating point"
op
let unit_r = 0.1 / abs(i(vra))
let unit_r2 = 0.1 / abs(i(vr2a))
let unit_rz = 0.1 / abs(i(vrza))
echo "value unit_r $&unit_r"
echo "value unit_r2 $&unit_r2"
echo "value unit_rz $&unit_rz"
let lserv1p_i = i(lserv1p)
let lserv1n_i = i(lserv1n)
let lserv2p_i = i(lserv2p)
let lserv2n_i = i(lserv2n)
echo "value lserv1p_i $&lserv1p_i"
echo "value lserv1n_i $&lserv1n_i"
echo "value lserv2p_i $&lserv2p_i"
echo "value lserv2n_i $&lserv2n_i"
let in_p = v(inp)
let in_n = v(inn)
let vg1_p = v(vg1p)
let vg1_n = v(vg1n)
let v1_p = v(v1p)
let v1_n = v(v1n)
let vg2_p = v(vg2p)
let vg2_n = v(vg2n)
echo "value in_p $&in_p"
echo "value in_n $&in_n"
echo "value vg1_p $&vg1_p"
echo "value vg1_n $&vg1_n"
echo "value v1_p $&v1_p"
echo "value v1_n $&v1_n"
echo "value vg2_p $&vg2_p"
echo "value vg2_n $&vg2_n"

echo "transfers, 10 Hz to 1 GHz"
ac dec 20 10 1g
let vin = v(inp) - v(inn)
let v1 = v(v1p) - v(v1n)
let v2 = v(v2p) - v(v2n)
let c1_unit = i(vc1)
let c2_unit = i(vc2)
let cc1_unit = i(vcc1)
let cs1_unit = i(vcs1)
let cc2_unit = i(vcc2)
let cs2_unit = i(vcs2)
write model_ac.raw vin v1 v2 c1_unit c2_unit cc1_unit cs1_unit cc2_unit cs2_unit

echo "noise analysis, 20 Hz to 80 kHz"
noise v(v1p, v1n) vdm dec 50 20 80k
setplot noise2
let noise_total = inoise_total
echo "value noise_total $&noise_total"
.endc
.end
