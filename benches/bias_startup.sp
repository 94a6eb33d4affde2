bias_startup: bias generator start-up and wake

* reference, one source impedance for each instance
vrs vrsrc 0 0.5
rvref vrsrc vref 1k
rvrefw vrsrc vrefw 1k

* supply ramp with enable tied to the supply
vsup vdd 0 pwl(0 0 0.1u {vdd})
ren vdd enable 1k
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bg bg bgood vdd 0 bias

* loads of the ramp instance
xl1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vibd1 ibd1 ld1 0
xl2 ld1 ld1 l2s 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr2a l2s l2r1 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xr2b l2r1 l2r2 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xr2c l2r2 0 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xl3 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xl4 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 w=19 l=4 nf=19 ad=2.9 as=2.9 pd=25.8 ps=25.8
xl5 ibq ibq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg1 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg2 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg3 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg4 0 vcm 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlg bgood 0 0 vdd vdd bgood_load sky130_fd_sc_hd__inv_1
cwg bgood 0 10f

* second instance, asleep until enable rises at 2 us
vsupw vddw 0 pwl(0 0 0.1u {vdd})
venw ensrcw 0 pwl(0 0 2u 0 2.001u {vdd})
renw ensrcw enablew 1k
xwake vrefw enablew vcmw iw1 ibd1w iw2 iwd2 iwq bgw bgw bgoodw vddw 0 bias

* loads of the wake instance
xl1w iw1 iw1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vibd1w ibd1w ld1w 0
xl2w ld1w ld1w l2sw 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xr2aw l2sw l2r1w 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xr2bw l2r1w l2r2w 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xr2cw l2r2w 0 0 sky130_fd_pr__res_high_po w=1.41 l=53.07
xl3w iw2 iw2 0 0 sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xl4w iwd2 iwd2 0 0 sky130_fd_pr__nfet_01v8 w=19 l=4 nf=19 ad=2.9 as=2.9 pd=25.8 ps=25.8
xl5w iwq iwq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xg1w 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg2w 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xg3w 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xg4w 0 vcmw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The load inverter has a supply of its own, so that its leakage stays out of the
* sleep current.
xlgw bgoodw 0 0 vddlw vddlw bgood_loadw sky130_fd_sc_hd__inv_1
vsuplw vddlw 0 pwl(0 0 0.1u {vdd})
cwgw bgoodw 0 10f

* integrate with Gear, as the modulator and wake benches do
.option method=gear

.control
save i(vibd1) i(vibd1w) i(vsupw) vcm vcmw bgood bgoodw vdd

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

* time bgood from the supply ramp and from enable
let half = vecmax(v(vdd)) / 2
meas tran tgood when v(bgood)=half rise=1
meas tran tgoodw when v(bgoodw)=half rise=1
let bgood_ramp_us = tgood * 1e6
let bgood_enable_us = (tgoodw - 2e-6) * 1e6
echo "bgood_ramp_us = $&bgood_ramp_us"
echo "bgood_enable_us = $&bgood_enable_us"

* read ibd1 as a fraction of its final value where bgood rises
meas tran igood find i(vibd1) at=tgood
meas tran igoodw find i(vibd1w) at=tgoodw
let bgood_ramp_ibd1_pct = igood / ifinal * 100
let bgood_enable_ibd1_pct = igoodw / ifinalw * 100
echo "bgood_ramp_ibd1_pct = $&bgood_ramp_ibd1_pct"
echo "bgood_enable_ibd1_pct = $&bgood_enable_ibd1_pct"

* count the edges of bgood, one rise and no fall in each instance
let high = v(bgood) gt half
let highw = v(bgoodw) gt half
let steps = length(high) - 1
let flips = abs(high[1,steps] - high[0,steps - 1])
let edges = mean(flips) * steps
let flipsw = abs(highw[1,steps] - highw[0,steps - 1])
let edgesw = mean(flipsw) * steps
echo "bgood_ramp_edges = $&edges"
echo "bgood_enable_edges = $&edgesw"

* read the highest bgood level in sleep
meas tran sleepmax max v(bgoodw) from=0.1u to=1.99u
let bgood_sleep_v = sleepmax
echo "bgood_sleep_v = $&bgood_sleep_v"
.endc
.end
