bias_loop: bias generator loop gain

* supply, reference and enable
vsup vdd 0 {vdd}
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
ven ensrc 0 {vdd}
ren ensrc enable 1k

* bias generator with the probe between bo and bg
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bo bg vdd 0 bias
vprobe bg bo dc 0 ac 1
iprobe 0 bo dc 0 ac 0

* consumer loads: NMOS diodes and DAC diode stacks on the outputs
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vibd1 ibd1 ld1 0
xl2a ld1 ld1 l21 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl2b l21 ld1 l22 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl2c l22 ld1 l23 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl2d l23 ld1 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl3 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xl4a ibd2 ibd2 l41 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl4b l41 ibd2 l42 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl4c l42 ibd2 l43 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl4d l43 ibd2 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xl5 ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* consumer loads: CMFB gates of both integrators on vcm
xg1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg3 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg4 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
