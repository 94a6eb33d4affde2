* quantizer: preamp, StrongARM, retiming
.subckt quantizer v2p v2n clk bit bit_b ibias enable vdd vss

* bias the preamp
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA diode, low vdsat for the tail
XMtail pa_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 30 uA from three diode units, low vdsat for headroom
Cw_tail pa_tail vss 2f

* amplify ahead of the latch
XMinp pa_n v2p pa_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, near weak inversion for gm at 0.9 V input
XMinn pa_p v2n pa_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, near weak inversion for gm at 0.9 V input
XRlp vdd pa_n vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kOhm, narrow since it need not track Rin
XRln vdd pa_p vss sky130_fd_pr__res_high_po w=0.69 l=42 $ 20 kOhm, narrow since it need not track Rin
Cw_v2p v2p vss 5f
Cw_v2n v2n vss 5f
Cw_pa_n pa_n vss 3f
Cw_pa_p pa_p vss 3f

* resolve on the rising edge
XMclk sa_tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clocked tail, fast pull-down
XM1 sa_xn pa_p sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, gm over kickback
XM2 sa_xp pa_n sa_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair, gm over kickback
XM3 latn latp sa_xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM4 latp latn sa_xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM5 latn latp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM6 latp latn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration
XM7 latn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within half a period
XM8 latp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge within half a period
XM9 sa_xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the last decision
XM10 sa_xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the last decision
Cw_clk clk vss 15f $ clock route from clocking
Cw_sa_tail sa_tail vss 2f
Cw_latn latn vss 4f
Cw_latp latp vss 4f

* buffer the latch outputs
* Two inverters isolate the StrongARM from the SR latch, because the latch's input capacitance follows its stored state
* and would otherwise give the comparator hysteresis.
XMb1 set1 latn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on latn
XMb2 set1 latn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on latn
XMb3 set_b set1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NAND input
XMb4 set_b set1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one NAND input
XMb5 reset1 latp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on latp
XMb6 reset1 latp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on latp
XMb7 reset_b reset1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NAND input
XMb8 reset_b reset1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one NAND input
Cw_set1 set1 vss 1f
Cw_reset1 reset1 vss 1f
Cw_set_b set_b vss 2f
Cw_reset_b reset_b vss 2f

* hold the decision
XM11 srq set_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XM12 srq srq_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XM13 srq set_b sr_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XM14 sr_n srq_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XM15 srq_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XM16 srq_b srq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XM17 srq_b reset_b sr_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
XM18 sr_p srq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NAND
Cw_srq srq vss 3f
Cw_srq_b srq_b vss 3f

* derive local clock phases
XM19 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 TG gates, sharp edges
XM20 clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 TG gates, sharp edges
XM21 clk_i clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 TG gates, sharp edges
XM22 clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 TG gates, sharp edges
Cw_clk_b clk_b vss 3f
Cw_clk_i clk_i vss 3f

* sample while clk is high
XM23 srq clk_i m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM24 srq clk_b m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM25 m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XM26 m2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XM27 m3 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XM28 m3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
XM29 m3 clk_b m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
XM30 m3 clk_i m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum TG
Cw_m1 m1 vss 1f
Cw_m2 m2 vss 1f

* buffer the master's two outputs alike
* m1 and m2 settle while the clock is high, so these add no delay after the falling edge.
XM31 mp m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ carries m1's level, as strong as mn
XM32 mp m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries m1's level, as strong as mn
XM33 mn m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XM31
XM34 mn m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM32
Cw_mp mp vss 1f
Cw_mn mn vss 1f

* update on the falling edge
* Both slave halves pass at once and a weak cross-coupled pair holds them, so every
* transition of bit and bit_b is the mirror image of the one before. A single-ended
* slave with a split into true and complement switched the DAC pairs at different
* moments for rising and falling bits, which left charge at each transition.
XM35 mp clk_b sp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast slave update
XM36 mp clk_i sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast slave update
XM37 mn clk_b sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM35
XM38 mn clk_i sn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM36
XM39 sp sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, the pass gates overcome it
XM40 sp sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long keeper, the pass gates overcome it
XM41 sn sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XM39
XM42 sn sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of XM40
Cw_sp sp vss 1f
Cw_sn sn vss 1f

* drive the DAC switches
XM43 xp sp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ fans out to the output stage
XM44 xp sp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fans out to the output stage
XM45 xn sn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of XM43
XM46 xn sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of XM44
XM47 bit xp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sized with the NMOS for a crossing at vdd/2
XM48 bit xp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 switch gates, inverter and wiring
XM49 bit_b xn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XM47
XM50 bit_b xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XM48
Cw_xp xp vss 2f
Cw_xn xn vss 2f
* Load bit_b as much as the one standard-cell input that bit may drive outside
XMdum_n vss bit_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ inv_1's NMOS gate
XMdum_p vdd bit_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inv_1's PMOS gate
Cw_bit bit vss 20f $ route to both integrators
Cw_bit_b bit_b vss 20f $ route to both integrators

* sleep state
* With ibias off, the preamp's tail and the StrongARM's tail would follow the input
* pairs up to within a threshold with no current to set them. Both are tied high, which
* turns the pairs off, and ibias is tied low. The SR latch and the master latch are
* forced to a zero, so that bit is low in sleep and no latch rests at its balance point.
XMenn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMenp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMtie_ibias ibias enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_pa_tail pa_tail enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_sa_tail sa_tail enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtie_srq srq enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overcomes the NAND's pull-up
XMtie_m1 m1 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ overcomes the keeper through its gate

.ends quantizer
