* clocking: clock gate and reset sequencer

* sequencer stage: static master-slave flip-flop with asynchronous clear
* The master is transparent while ck is low and the slave while it is high. clear acts on both
* latches, so a release in either clock phase waits for the next rising edge.
.subckt sequencer_stage d q ck ckb clear clear_b vdd vss
* master: input gate, NAND with clear_b, feedback while ck is high
XMmin_n d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmin_p d ck m vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmb_pm mb m vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmb_pc mb clear_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmb_nm mb m mbx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmb_nc mbx clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfb_pd mfp mb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfb_pc m ckb mfp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfb_nc m ck mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMmfb_nd mfn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave: pass gate, NOR with clear, feedback while ck is low
XMsin_n mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsin_p mb ckb s vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_ps qx s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq_pc q clear qx vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMq_ns q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq_nc q clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfb_pd sfp q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfb_pc s ck sfp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfb_nc s ckb sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsfb_nd sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sequencer_stage

.subckt clocking clk_in enable bgood clk reset ready vdd vss

* gate clk_in with enable
Xgate clk_in enable vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* force the gated clock low while enable is low
* The gate's latch takes enable only in the low phase of clk_in, so a clock that stops high, or a
* latch that powers up open, would otherwise leave the quantizer clocked through the whole sleep.
* The AND stands after the gate, so that a rising enable still starts the clock on a whole pulse.
Xforce gclk enable vss vss vdd vdd clk sky130_fd_sc_hd__and2_4

* clear the sequencer unless enable and bgood are both high
* The clear is asynchronous and holds through any supply ramp, because bgood is low from the start of the ramp.
XMclr_pe clear enable vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclr_pg clear bgood vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclr_ne clear enable clrx vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclr_ng clrx bgood vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclrb_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMclrb_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_clear clear vss 3f
Cw_clear_b clear_b vss 3f

* buffer the gated clock for the sequencer, one inverter load on the quantizer's clock
XMckb_p ckb clk vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMckb_n ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMck_p ck ckb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMck_n ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_ckb ckb vss 5f
Cw_ck ck vss 5f

* count seven gated edges in a four-stage Johnson counter that stops itself
* From the cleared state 0000 the stages run 1000, 1100, 1110, 1111, 0111, 0011 and 0001, where
* the last stage's OR feedback holds them. Only the first stage can change on the first edge after
* the release, and the second samples it a period later, so the first two stages synchronise the
* release. Reset falls on the 7th gated edge after bgood rises, or on the 8th when the release
* misses the first stage's recovery time.
Xstage1 q4_b q1 ck ckb clear clear_b vdd vss sequencer_stage
Xstage2 q1 q2 ck ckb clear clear_b vdd vss sequencer_stage
Xstage3 q2 q3 ck ckb clear clear_b vdd vss sequencer_stage
Xstage4 d4 q4 ck ckb clear clear_b vdd vss sequencer_stage
XMq3b_p q3_b q3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3b_n q3_b q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq4b_p q4_b q4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq4b_n q4_b q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_p3 d4 q3_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_p4 d4 q4_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_n3 d4 q3_b d4x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd4_n4 d4x q4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive the integrator reset switches: high unless the counter rests at 0001
* Each device is as wide as an inv_4's, for the 200 fF of switch gates in both integrators.
XMreset_p3 reset q3_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreset_p4 reset q4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMreset_n3 reset q3_b resetx vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMreset_n4 resetx q4 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Cw_reset reset vss 20f

* bring the release out for the decimator: ready is high once reset has fallen
* Sized for one standard-cell input and its wire. The hvt PMOS is off through the sleep, when ready is low.
XMready_p ready reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMready_n ready reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_ready ready vss 5f

.ends clocking
