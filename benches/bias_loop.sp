bias_loop: bias generator loop gain

* supply, reference and enable
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k

* bias generator with the probe between bo and bg
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bo bg bgood vdd 0 bias
vprobe bg bo dc 0 ac 1
iprobe 0 bo dc 0 ac 0

* integrator1: OTA bias diode and DAC1 reference diode
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vibd1 ibd1 ld1 0
xl2 ld1 ld1 l2s 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr2a l2s l2r1 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xr2b l2r1 l2r2 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xr2c l2r2 0 0 sky130_fd_pr__res_high_po w=1.41 l=53.07

* integrator2: OTA bias diode and DAC2 reference diode
xl3 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xl4 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 w=19 l=4 nf=19 ad=2.9 as=2.9 pd=25.8 ps=25.8

* quantizer bias diode
xl5 ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CMFB gates of both integrators on vcm
xg1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg3 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg4 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* one standard-cell input and its wire on bgood
xlg bgood 0 0 vdd vdd bgood_load sky130_fd_sc_hd__inv_1
cwg bgood 0 10f

.control
save bo bg vcm xbias.vfb i(vprobe) i(vibd1) i(vsup)

* report the operating point
echo "bias_loop: operating point"
op
let ibd1_ua = i(vibd1) * 1e6
let supply_ua = -i(vsup) * 1e6
echo "ibd1_ua = $&ibd1_ua"
echo "vcm_v = $&v(vcm)"
echo "vfb_v = $&v(xbias.vfb)"
echo "supply_ua = $&supply_ua"

* inject voltage
echo "bias_loop: voltage injection"
ac dec 40 1k 1g
let va = v(bo)
let vb = v(bg)

* inject current
echo "bias_loop: current injection"
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1k 1g

* keep the return ratios of both injections
let ib = -i(vprobe)
let tv = -ac1.va / ac1.vb
let ti = (1 - ib) / ib
write bias_loop.raw tv ti
.endc
.end
