* integrator2: second integrator
.subckt integrator2 v1p v1n v2p v2n fbp fbn vgp vgn cmo cmg bit bit_b reset enable vcm ibias idac vdd vss

* input resistors
XR2p1 v1p r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ 20 kOhm, Rin's width so that RC tracks, eight make R2
XR2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2p4 r2p3 r2p4 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2p5 r2p4 r2p5 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2p6 r2p5 r2p6 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2p7 r2p6 r2p7 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2p8 r2p7 vgp vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n1 v1n r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n4 r2n3 r2n4 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n5 r2n4 r2n5 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n6 r2n5 r2n6 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n7 r2n6 r2n7 vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit
XR2n8 r2n7 vgn vss sky130_fd_pr__res_high_po w=1.41 l=85.63 $ R2 unit

* proportional path, Rz in series with C2
* Rz sits on the virtual-ground side, so the C2 plates and the reset switches
* load the output and not vgp and vgn.
XRzp1 vgp rzp vss sky130_fd_pr__res_high_po w=1.41 l=94.32 $ 22 kOhm, two make Rz
XRzp2 rzp zp vss sky130_fd_pr__res_high_po w=1.41 l=94.32 $ Rz unit
XRzn1 vgn rzn vss sky130_fd_pr__res_high_po w=1.41 l=94.32 $ Rz unit
XRzn2 rzn zn vss sky130_fd_pr__res_high_po w=1.41 l=94.32 $ Rz unit
XC2p1 zp fbn sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ 0.415 pF, two make C2
XC2p2 zp fbn sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ C2 unit
XC2n1 zn fbp sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ C2 unit
XC2n2 zn fbp sky130_fd_pr__cap_mim_m3_1 w=14.25 l=14.25 $ C2 unit

* reset switches across C2
XMrbn reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMrbp reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMrsnp zp reset fbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, only DAC2 current flows in reset
XMrspp zp reset_b fbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, only DAC2 current flows in reset
XMrsnn zn reset fbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMrspn zn reset_b fbp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above

* bias input
* The input diode sits under a cascode on vcn, so that it has the drain voltage
* of its copies and the CMFB is not left to absorb their length modulation.
XMnbk ibias vcn nbx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ density of the OTA cascodes
XMnb nbx ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two 5 uA units

* NMOS copies
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 20 uA, four units
XMpref prx ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMprefk pbias vcn prx vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ holds prx at the diode's drain voltage
XMvcps vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMcmt cmtail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units

* PMOS reference
XMpbk pbias vcp pbx vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ density of the OTA cascodes
XMpb pbx pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit, short for the folding pole

* PMOS copies
XMvcns vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit

* start-up
* vcn gates the cascode that carries the bias input, and its own current comes
* from that input, so all-off is stable. The follower lifts vcn while ibias is
* pulled high, and is held off by 0.3 V in operation.
XMsu vdd ibias vcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, starts at 1.62 V

* cascode gate bias
XMvcn1 vcn vcn vcnx vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode replica
XMvcn2 vcnx vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ triode, sets 0.35 V on the sinks
XMvcp1 vcp vcp vcpx vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ cascode replica
XMvcp2 vcpx vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ triode, sets 0.25 V on the sources

* input pair
XM1 foldn vgp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gates, the virtual-ground pole sets the margin
XM2 foldp vgn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM1

* top sources
XM3 foldp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 uA, four units
XM4 foldn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 uA, four units

* cascodes
XM5 v2p vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 10 uA, minimum length for the folding pole
XM6 v2n vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ as XM5
XM7 v2p vcn sinkp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA, lvt for the bottom headroom
XM8 v2n vcn sinkn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ as XM7

* sinks, all from the CMFB
XM11 sinkp cmg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 10 uA, four thirds of XMc7
XM12 sinkn cmg vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as XM11

* output compensation
XCcp v2p vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 $ 0.24 pF, 0.3 pF with the sense resistors' ends, 36 MHz crossover for 60 degrees at slow
XCcn v2n vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 $ as XCcp

* CMFB sense
XRsp v2p sense vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm, with the DC sense the load of one 1 MOhm pair
XRsn v2n sense vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ as XRsp
XCsp v2p sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, cancels the sense pole
XCsn v2n sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as XCsp

* CMFB amplifier
XMc1 cmds sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion for loop gain
XMc2 cmdv vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMc1, gate only on vcm
XMc3 cmds cmds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drain near XMc5's, long for matching
XMc4 cmdv cmdv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ balances XMc3
XMc5 cmo cmds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1:1 copy of the sense side

* CMFB output diode
XMc6 cmo vcn cmx vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ gives XMc7 the sinks' drain voltage
XMc7 cmx cmo vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 7.5 uA, XMc5 and the DC trim

* DC sense
* No bypass capacitors, as in integrator1.
XRdcp v2p dcsense vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm, light load on v2, pole near 0.8 MHz
XRdcn v2n dcsense vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ as XRdcp

* DC amplifier
* The slow trim loop of integrator1 at half its current. XMdchold holds the trim
* at 2.5 uA while reset is high.
XMdc1 dcmirror vcm dctail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ weak inversion, 32 um2 for 0.6 mV of offset
XMdc2 dcout dcsense dctail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XMdc1
XMdc3 dcmirror dcmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ density of integrator1's loads
XMdc4 dcout dcmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMdc3
XMdc5 dctail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, one unit
XMdc6 cmo dcout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, a copy of a load, trims 2 uA per sink within 4.8 mV
XMdchold dcout reset dcmirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ almost no voltage across it when off
XCdc dcout vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, crossover near 0.8 MHz

* DAC2 reference
XMd1 idac idac vss vss sky130_fd_pr__nfet_01v8 w=19 l=4 nf=19 ad=2.9 as=2.9 pd=25.8 ps=25.8 $ 19 units, each carries idac/19

* DAC2 sink
XMs1 sdn idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 0.53 uA
XMs1k dn vcn sdn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ cascode, half the OTA density

* DAC2 PMOS reference
XMm2 pdac idac vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
XMd2 pdac pdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.53 uA diode

* DAC2 source
XMs2 sdp pdac vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMd2
XMs2k dp vcp sdp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode at the OTA density

* DAC2 switches
XMwnp vgp bit dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps vgp light
XMwnn vgn bit_b dn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps vgn light
XMwpp vgp bit dp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps vgp light
XMwpn vgn bit_b dp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps vgn light

* sleep state
* With enable low every bias line is off, so each gate line and each node between
* two off devices is tied to the rail that keeps its devices off. The sleeping cell
* then has one operating point. tail goes low, which turns the input pair on and pulls
* the folding nodes down with it, and cmtail goes high, so that the CMFB pair, whose
* sense gate still sits at the input common mode, carries no current.
XMenn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMenp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMtie_ibias ibias enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcn vcn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_idac idac enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmo cmo enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_tail tail enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sinkp sinkp enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sinkn sinkn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmx cmx enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_nbx nbx enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcnx vcnx enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sdn sdn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_pbias pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* prx is tied to vdd, not vss, so that XMprefk has no source below its gate in sleep. With prx
* at vss, a high vcn and a low pbias would hold each other on through XMprefk and XMvcns.
XMtie_prx prx enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcp vcp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_pdac pdac enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmds cmds enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmdv cmdv enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmtail cmtail enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_pbx pbx enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcpx vcpx enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sdp sdp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_dctail dctail enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_dcmirror dcmirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_dcout dcout enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
Cw_vgp vgp vss 30f
Cw_vgn vgn vss 30f
Cw_v2p v2p vss 20f
Cw_v2n v2n vss 20f
Cw_foldp foldp vss 5f
Cw_foldn foldn vss 5f
Cw_cmg cmg vss 5f
Cw_sense sense vss 5f
Cw_dcsense dcsense vss 5f

* wiring and the C2 bottom plates, met3 at 12.4 aF/um2 over 830 um2
Cw_fbp fbp vss 20f
Cw_fbn fbn vss 20f
.ends integrator2
