bias_startup: bias generator start-up and wake

* reference
vrs vrsrc 0 0.5
rvref vrsrc vref 1k

* supply ramp with enable tied to the supply
vsup vdd 0 pwl(0 0 0.1u {vdd})
ren vdd enable 1k
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bg bg vdd 0 bias

* loads of the ramp instance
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
xg1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg3 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg4 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second instance, asleep until enable rises at 2 us
vsupw vddw 0 pwl(0 0 0.1u {vdd})
venw ensrcw 0 pwl(0 0 2u 0 2.001u {vdd})
renw ensrcw enablew 1k
xwake vref enablew vcmw iw1 ibd1w iw2 iwd2 iwq bgw bgw vddw 0 bias

* loads of the wake instance
xw1 iw1 iw1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vibd1w ibd1w ldw 0
xw2a ldw ldw w21 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw2b w21 ldw w22 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw2c w22 ldw w23 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw2d w23 ldw 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw3 iw2 iw2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xw4a iwd2 iwd2 w41 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw4b w41 iwd2 w42 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw4c w42 iwd2 w43 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw4d w43 iwd2 0 0 sky130_fd_pr__nfet_01v8_lvt w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
xw5 iwq iwq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh1 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xh2 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xh3 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xh4 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Use Gear integration, because the trapezoidal rule rings on the current into the large DAC diode stacks.
.option method=gear

.control
save i(vibd1) i(vibd1w) i(vsupw) vcm vcmw

* run both instances from all nodes at 0 V
echo "bias_startup: transient from 0 V"
tran 2n 5u 0 5n uic

* time the settling of ibd1 after the supply ramp
meas tran ifinal avg i(vibd1) from=4.5u to=5u
let err = abs(i(vibd1) / ifinal - 1)
meas tran tstart when err=0.02 cross=last
let start = tstart * 1e6
echo "start_us = $&start"

* average the sleep current before enable rises
meas tran isleep avg i(vsupw) from=1.5u to=1.99u
let sleep_na = -isleep * 1e9
echo "sleep_na = $&sleep_na"

* time the wake from enable, ibd1 to 2% and vcm to 10 mV
meas tran ifinalw avg i(vibd1w) from=4.5u to=5u
meas tran vfinalw avg vcmw from=4.5u to=5u
let errw = abs(i(vibd1w) / ifinalw - 1)
let errv = abs(vcmw - vfinalw)
meas tran tiw when errw=0.02 cross=last
meas tran tvw when errv=0.01 cross=last
let tw = tiw
if tvw > tiw
  let tw = tvw
end
let enable_us = (tw - 2e-6) * 1e6
echo "enable_us = $&enable_us"
.endc
.end
