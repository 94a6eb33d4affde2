* integrator1: first integrator
.subckt integrator1 inp inn v1p v1n fbp fbn vgp vgn cmo cmg bit bit_b reset enable vcm ibias idac vdd vss

* input resistors
XRip1 inp rip1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared 12.5 kOhm unit, four make Rin
XRip2 rip1 rip2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRip3 rip2 rip3 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRip4 rip3 vgp vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRin1 inn rin1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRin3 rin2 rin3 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRin4 rin3 vgn vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit

* integrating capacitors
XC1p1 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ 2.25 pF unit, four make C1
XC1p2 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ C1 unit
XC1p3 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ C1 unit
XC1p4 vgp fbn sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ C1 unit
XC1n1 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ C1 unit
XC1n2 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ C1 unit
XC1n3 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ C1 unit
XC1n4 vgn fbp sky130_fd_pr__cap_mim_m3_1 w=33.39 l=33.39 $ C1 unit

* reset switches across C1
XMrbn reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMrbp reset_b reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMrsnp vgp reset fbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, carries DAC1 current in reset at 1.62 V
XMrspp vgp reset_b fbn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, carries DAC1 current in reset at 1.62 V
XMrsnn vgn reset fbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as above
XMrspn vgn reset_b fbp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as above

* bias input
* The input diode sits under a cascode on vcn, so that it has the drain voltage
* of its copies and the CMFB is not left to absorb their length modulation.
XMnbk ibias vcn nbx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ density of the OTA cascodes
XMnb nbx ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA unit, small gate area for wake

* NMOS copies
XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=96 l=2 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 120 uA, 0.15 V saturation for the 0.32 V tail
XMpref prx ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMprefk pbias vcn prx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds prx at the diode's drain voltage
XMvcps vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMvcds vcpd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
XMcmt cmtail ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two units

* PMOS reference
XMpbk pbias vcp pbx vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ density of the OTA cascodes
XMpb pbx pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA unit

* PMOS copies
XMvcns vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit
XMvcdn vcnd pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit

* start-up
* vcn gates the cascode that carries the bias input, and its own current comes
* from that input, so all-off is stable. The follower lifts vcn while ibias is
* pulled high, and is held off by 0.3 V in operation.
XMsu vdd ibias vcn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, starts at 1.62 V

* cascode gate bias
XMvcn1 vcn vcn vcnx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode replica
XMvcn2 vcnx vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, sets 0.35 V on the sinks
XMvcp1 vcp vcp vcpx vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode replica
XMvcp2 vcpx vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ triode, sets 0.25 V on the sources

* input pair
XM1 foldn vgp tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ weak inversion for gm, 96 um2 for flicker and offset
XM2 foldp vgn tail vss sky130_fd_pr__nfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ as XM1

* top sources
XM3 foldp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.5 $ 100 uA, ten units
XM4 foldn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.5 $ 100 uA, ten units

* cascodes
XM5 v1p vcp foldp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 40 uA, short for the folding pole
XM6 v1n vcp foldn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as XM5
XM7 v1p vcn sinkp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 40 uA, lvt for the 0.65 V bottom headroom
XM8 v1n vcn sinkn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as XM7

* sinks, all from the CMFB
XM11 sinkp cmg vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 40 uA, 3.2 times XMc7, short to keep the cmo pole high
XM12 sinkn cmg vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as XM11

* output compensation
XCcp v1p vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 $ 0.95 pF, 1 pF with the sense resistors' ends, unity gain near 75 MHz
XCcn v1n vss sky130_fd_pr__cap_mim_m3_1 w=21.6 l=21.6 $ as XCcp

* CMFB sense
XRsp v1p sense vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 MOhm, 0.67 MOhm on each output with the DC sense, keeps 40 dB of OTA gain with R2
XRsn v1n sense vss sky130_fd_pr__res_high_po w=0.35 l=2000 $ as XRsp, both drawn as 40 units of 50 um in series
XCsp v1p sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, cancels the sense pole
XCsn v1n sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as XCsp

* CMFB amplifier
XMc1 cmds sense cmtail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion for loop gain
XMc2 cmdv vcm cmtail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as XMc1, gate only on vcm
XMc3 cmds cmds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drain near XMc5's, long for matching
XMc4 cmdv cmdv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ balances XMc3
XMc5 cmo cmds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1:1 copy of the sense side

* CMFB output diode
XMc6 cmo vcn cmx vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=0.5 ad=1.8125 as=1.8125 pd=13.08 ps=13.08 $ gives XMc7 the sinks' drain voltage
XMc7 cmx cmo vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 12.5 uA, XMc5 and the DC trim

* DC sense
* The DC sense has no bypass capacitors. A capacitive divider would hold an error
* for microseconds after the large common-mode swings of start-up.
XRdcp v1p dcsense vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, pole near 1.7 MHz with the pair's gate
XRdcn v1n dcsense vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ as XRdcp, both drawn as 20 units of 50 um in series

* DC amplifier
* A slow, high-gain loop around the current-mode CMFB compares dcsense with vcm
* and trims the current into the CMFB output diode through XMdc6. The output
* common mode then settles to this amplifier's own offset. XMdc6 has the loads'
* current density, so dcout sits at dcmirror when the trim is at its nominal value.
* XMdchold joins dcout to dcmirror while reset is high, which holds the trim at
* 2.5 uA through start-up and lets the loop start from there when reset falls.
XMdc1 dcmirror vcm dctail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ weak inversion, 32 um2 for 0.6 mV of offset
XMdc2 dcout dcsense dctail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as XMdc1
XMdc3 dcmirror dcmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large overdrive, so the load's offset counts a fifth
XMdc4 dcout dcmirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMdc3
XMdc5 dctail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA, one unit
XMdc6 cmo dcout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA, half a load, trims 8 uA per sink within 4.3 mV
XMdchold dcout reset dcmirror vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ almost no voltage across it when off
XCdc dcout vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF, crossover near 1 MHz

* DAC1 reference
* Every DAC1 device is degenerated by three Rin units (0.375 V). Resistor noise
* sets the floor, and the small gates let the reference settle within wake.
* The sink and the source follow idac at every moment, so DAC1's full scale is
* vref times the ratio of Rbias to Rin, with no held gate to drift or to freeze noise.
* Each diode sits under a copy of its output's cascode, because the 0.45 V between a
* bare diode's drain and the output's costs 0.6% of full scale through DIBL.
XMd1 d1d idac d1s vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ deep weak inversion, holds idac near vcm so that the bias copy that feeds it keeps the pass device's drain voltage
XMd1k idac vcnd d1d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMs1k, gives XMd1 the sink's drain voltage
XRd1a d1s d1r1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRd1b d1r1 d1r2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRd1c d1r2 vss vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit

* DAC1 sink
XMs1 sdn idac s1s vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ copy of XMd1
XRs1a s1s s1r1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRs1b s1r1 s1r2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRs1c s1r2 vss vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XMs1k dn vcnd sdn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMvcnd vcnd vcnd vcndr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight times XMs1k's density, 0.15 V on XMs1
XRvcnda vcndr vcndr1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ replica of the degeneration
XRvcndb vcndr1 vcndr2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRvcndc vcndr2 vss vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit

* DAC1 PMOS reference
XMm2 m2d idac m2s vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ copy of XMd1
XMm2k pdac vcnd m2d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMs1k
XRm2a m2s m2r1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRm2b m2r1 m2r2 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRm2c m2r2 vss vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XMd2 d2d pdac d2s vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9 $ weak inversion, leaves XMm2 0.2 V at slow
XMd2k pdac vcpd d2d vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMs2k, gives XMd2 the source's drain voltage
XRd2a vdd d2r1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ two units, 0.25 V fits the 0.72 V stack
XRd2b d2r1 d2s vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit

* DAC1 source
XMs2 sdp pdac s2s vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=4 nf=8 ad=18.56 as=23.2 pd=130.3 ps=162.9 $ copy of XMd2
XRs2a vdd s2r1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XRs2b s2r1 s2s vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit
XMs2k dp vcpd sdp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode
XMvcpd vcpd vcpd vcpdr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight times XMs2k's density, 0.2 V on XMs2
XRvcpda vdd vcpdr1 vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ replica of the degeneration
XRvcpdb vcpdr1 vcpdr vss sky130_fd_pr__res_high_po w=1.41 l=53.07 $ shared unit

* DAC1 switches
XMwnp vgp bit dn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, 0.1 V drop at 1.62 V
XMwnn vgn bit_b dn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMwnp
XMwpp vgp bit dp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 0.05 V drop at 1.62 V
XMwpn vgn bit_b dp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMwpp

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
XMtie_vcnd vcnd enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_idac idac enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmo cmo enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_tail tail enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sinkp sinkp enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sinkn sinkn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmx cmx enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_nbx nbx enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcnx vcnx enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_d1d d1d enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_m2d m2d enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sdn sdn enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_pbias pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* prx is tied to vdd, not vss, so that XMprefk has no source below its gate in sleep. With prx
* at vss, a high vcn and a low pbias would hold each other on through XMprefk and XMvcns.
XMtie_prx prx enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcp vcp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcpd vcpd enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_pdac pdac enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmds cmds enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmdv cmdv enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_cmtail cmtail enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_pbx pbx enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_vcpx vcpx enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_d2d d2d enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sdp sdp enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_dctail dctail enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_dcmirror dcmirror enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_dcout dcout enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends integrator1
