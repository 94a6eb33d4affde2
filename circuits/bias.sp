* bias: reference current and VCM
.subckt bias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bo bg vdd vss

* enable complement
XMenp enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMenn enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
Cw_enb enb vss 3f

* pass device and cascode
XMref nref bg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.2 V overdrive, 80 um2 for ibd1 matching
XMcref vcm vcas nref vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt keeps vcas off the rail at slow
Cw_nref nref vss 5f

* 0.8 Rbias: three units and five in parallel
XRt1 vcm rt1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRp1 rt3 vfb vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRp2 rt3 vfb vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRp3 rt3 vfb vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRp4 rt3 vfb vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRp5 rt3 vfb vss sky130_fd_pr__res_high_po w=1.41 l=53.07

* Rbias: four units
XRb1 vfb rb1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=53.07
XRb4 rb3 vss vss sky130_fd_pr__res_high_po w=1.41 l=53.07
Cw_vcm vcm vss 50f
Cw_vfb vfb vss 10f

* output mirrors, each a copy of the pass device
XM1 n1 bg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same unit as the pass device
XMc1 ib1 vcas n1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the reference cascode
XM2 n2 bg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same unit as the pass device
XMc2 ibd1 vcas n2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the reference cascode
XM3 n3 bg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same unit as the pass device
XMc3 ib2 vcas n3 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the reference cascode
XM4 n4 bg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same unit as the pass device
XMc4 ibd2 vcas n4 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the reference cascode
XM5 n5 bg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same unit as the pass device
XMc5 ibq vcas n5 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as the reference cascode
Cw_bg bg vss 40f
Cw_ib1 ib1 vss 30f
Cw_ibd1 ibd1 vss 30f
Cw_ib2 ib2 vss 30f
Cw_ibd2 ibd2 vss 30f
Cw_ibq ibq vss 30f

* cascode bias
XMcb1 cbn bg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one tenth of the unit
XMcb2 cbn cbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb3 vcas cbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcb4 vcas vcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror drains 0.1 V above saturation
Cw_vcas vcas vss 20f

* OTA: lvt pair, mirrors folded to one output
XMt tail bg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one fifth of the unit
XMa da vref tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for tail headroom at 0.5 V, 32 um2 for offset
XMb db vfb tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for tail headroom at 0.5 V, 32 um2 for offset
XMna da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMnb db db vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMna2 pm da vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMnb2 bo db vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMpm pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMpo bo pm vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
Cw_tail tail vss 3f
Cw_bo bo vss 5f

* Miller capacitor from vcm to the pass gate
* The consumers' gates on vcm set the second pole, so the capacitor splits it from bg instead of loading bg to vdd.
* At wake the kick couples the fall of bg into vcm, which dips below ground (to -0.59 V in bias_startup at slow) before current flows.
XCc bg vcm sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 $ 0.52 pF, top plate on the high-impedance gate

* power-down
XMpd bg enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every mirror off in sleep

* start-up: pull bg down until vcm rises
XMsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, long to stay under 1 uA
XMss st vcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins over the pull-up well below 0.9 V
XMso st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off in sleep
XMk bg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick
Cw_st st vss 3f
.ends
