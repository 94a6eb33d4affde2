sequencing: clock gate and reset release of the clocking cell
.param tclk=48.828125n
.param tedge=10n
.param tramp=0.5u

* supplies
Vsup vdd 0 PWL(0 0 5n {vdd})
Vpower vdd_power 0 PWL(0 0 {tramp} {vdd})

* drive the clocks through 50 Ohm
* Rising edges of clk_in start at tedge + k tclk. The late clock starts on edge 24, about 1 us after its bgood.
Vclk clk_src 0 PULSE(0 {vdd} {tedge} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Vclk_late clk_late_src 0 PULSE(0 {vdd} {tedge+24*tclk} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Vclk_unit clk_unit 0 PULSE(0 1 {tedge} 0.5n 0.5n {tclk/2-0.5n} {tclk})
Bclk_power clk_power_src 0 V = v(clk_unit)*v(vdd_power)

* wake, then a second wake with enable dropped after four counted edges
Ven_wake enable_wake_src 0 PWL(0 0 {tedge+1.25*tclk} 0 {tedge+1.25*tclk+1n} {vdd}
+ {tedge+11.25*tclk} {vdd} {tedge+11.25*tclk+1n} 0 {tedge+13.25*tclk} 0 {tedge+13.25*tclk+1n} {vdd}
+ {tedge+18.5*tclk} {vdd} {tedge+18.5*tclk+1n} 0 {tedge+20.25*tclk} 0 {tedge+20.25*tclk+1n} {vdd})
Vgood_wake good_wake_src 0 PWL(0 0 {tedge+3.25*tclk} 0 {tedge+3.25*tclk+1n} {vdd}
+ {tedge+11.25*tclk+30n} {vdd} {tedge+11.25*tclk+31n} 0 {tedge+14.25*tclk} 0 {tedge+14.25*tclk+1n} {vdd}
+ {tedge+18.5*tclk+30n} {vdd} {tedge+18.5*tclk+31n} 0 {tedge+21.25*tclk} 0 {tedge+21.25*tclk+1n} {vdd})
Rclk_wake clk_src clk_in_wake 50
Ren_wake enable_wake_src enable_wake 1k
Rgood_wake good_wake_src bgood_wake 1k
Xwake clk_in_wake enable_wake bgood_wake clk_wake reset_wake ready_wake vdd 0 clocking

* bgood just before edge 3, then just after edge 15
Ven_phase enable_phase_src 0 PWL(0 0 {tedge+1.25*tclk} 0 {tedge+1.25*tclk+1n} {vdd}
+ {tedge+11.25*tclk} {vdd} {tedge+11.25*tclk+1n} 0 {tedge+13.25*tclk} 0 {tedge+13.25*tclk+1n} {vdd})
Vgood_phase good_phase_src 0 PWL(0 0 {tedge+3*tclk-0.5n} 0 {tedge+3*tclk+0.5n} {vdd}
+ {tedge+11.25*tclk+30n} {vdd} {tedge+11.25*tclk+31n} 0 {tedge+15*tclk+0.6n} 0 {tedge+15*tclk+1.6n} {vdd})
Rclk_phase clk_src clk_in_phase 50
Ren_phase enable_phase_src enable_phase 1k
Rgood_phase good_phase_src bgood_phase 1k
Xphase clk_in_phase enable_phase bgood_phase clk_phase reset_phase ready_phase vdd 0 clocking

* clock held low until 1 us after bgood
Ven_late enable_late_src 0 PWL(0 0 {tedge+1.25*tclk} 0 {tedge+1.25*tclk+1n} {vdd})
Vgood_late good_late_src 0 PWL(0 0 {tedge+3.25*tclk} 0 {tedge+3.25*tclk+1n} {vdd})
Rclk_late clk_late_src clk_in_late 50
Ren_late enable_late_src enable_late 1k
Rgood_late good_late_src bgood_late 1k
Xlate clk_in_late enable_late bgood_late clk_late reset_late ready_late vdd 0 clocking

* power-up with enable tied high and bgood low until 350 ns after the ramp
* One sequencer starts in the state that releases reset at once, the other in the cleared state.
Vgood_power good_power_src 0 PWL(0 0 {tedge+17.25*tclk} 0 {tedge+17.25*tclk+1n} {vdd})
Rclk_set clk_power_src clk_in_set 50
Ren_set vdd_power enable_set 1k
Rgood_set good_power_src bgood_set 1k
Xset clk_in_set enable_set bgood_set clk_set reset_set ready_set vdd_power 0 clocking
Rclk_clear clk_power_src clk_in_clear 50
Ren_clear vdd_power enable_clear 1k
Rgood_clear good_power_src bgood_clear 1k
Xclear clk_in_clear enable_clear bgood_clear clk_clear reset_clear ready_clear vdd_power 0 clocking

* load each gated clock like the quantizer and each reset like both integrators' switches
Xload_wake clk_wake 0 0 vdd vdd load_wake sky130_fd_sc_hd__inv_4
Xload_phase clk_phase 0 0 vdd vdd load_phase sky130_fd_sc_hd__inv_4
Xload_late clk_late 0 0 vdd vdd load_late sky130_fd_sc_hd__inv_4
Xload_set clk_set 0 0 vdd_power vdd_power load_set sky130_fd_sc_hd__inv_4
Xload_clear clk_clear 0 0 vdd_power vdd_power load_clear sky130_fd_sc_hd__inv_4
Cw_wake clk_wake 0 15f
Cw_phase clk_phase 0 15f
Cw_late clk_late 0 15f
Cw_set clk_set 0 15f
Cw_clear clk_clear 0 15f
Creset_wake reset_wake 0 200f
Creset_phase reset_phase 0 200f
Creset_late reset_late 0 200f
Creset_set reset_set 0 200f
Creset_clear reset_clear 0 200f

* load ready like the decimator's input
Xready_wake ready_wake 0 0 vdd vdd ready_load_wake sky130_fd_sc_hd__inv_1
Xready_set ready_set 0 0 vdd_power vdd_power ready_load_set sky130_fd_sc_hd__inv_1
Xready_clear ready_clear 0 0 vdd_power vdd_power ready_load_clear sky130_fd_sc_hd__inv_1

* follow reset as a fraction of the ramping supply
Blevel_set level_set 0 V = v(reset_set)/max(v(vdd_power), 0.1)
Blevel_clear level_clear 0 V = v(reset_clear)/max(v(vdd_power), 0.1)
Bready_level_set ready_level_set 0 V = v(ready_set)/max(v(vdd_power), 0.1)
Bready_level_clear ready_level_clear 0 V = v(ready_clear)/max(v(vdd_power), 0.1)

* force the power-up state of every sequencer stage
* Each stage holds its data on m and q, with mb and s their complements. An imbalance of 0.3 V at 0 V
* supply sets the state. xset starts at 0001, the state that drives reset low, and xclear at 0000.
.ic v(xset.xstage1.m)=0 v(xset.q1)=0 v(xset.xstage1.mb)=0.3 v(xset.xstage1.s)=0.3
.ic v(xset.xstage2.m)=0 v(xset.q2)=0 v(xset.xstage2.mb)=0.3 v(xset.xstage2.s)=0.3
.ic v(xset.xstage3.m)=0 v(xset.q3)=0 v(xset.xstage3.mb)=0.3 v(xset.xstage3.s)=0.3
.ic v(xset.xstage4.m)=0.3 v(xset.q4)=0.3 v(xset.xstage4.mb)=0 v(xset.xstage4.s)=0
.ic v(xclear.xstage1.m)=0 v(xclear.q1)=0 v(xclear.xstage1.mb)=0.3 v(xclear.xstage1.s)=0.3
.ic v(xclear.xstage2.m)=0 v(xclear.q2)=0 v(xclear.xstage2.mb)=0.3 v(xclear.xstage2.s)=0.3
.ic v(xclear.xstage3.m)=0 v(xclear.q3)=0 v(xclear.xstage3.mb)=0.3 v(xclear.xstage3.s)=0.3
.ic v(xclear.xstage4.m)=0 v(xclear.q4)=0 v(xclear.xstage4.mb)=0.3 v(xclear.xstage4.s)=0.3

* Keep the sparse solver. With KLU the initial conditions on the sequencer stages took ten times the
* Newton iterations of the same run without them.
.save v(clk_wake) v(clk_phase) v(clk_late) v(clk_set) v(clk_clear)
+ v(bgood_wake) v(bgood_phase) v(bgood_late) v(bgood_set) v(bgood_clear)
+ v(reset_wake) v(reset_phase) v(reset_late) v(reset_set) v(reset_clear) v(level_set) v(level_clear)
+ v(ready_wake) v(ready_level_set) v(ready_level_clear)
.tran 5n {tedge+31*tclk} uic

* count gated edges from bgood to reset falling
* Every gated edge lies on the period grid of the first one, so each count is taken from the grid. An edge index
* below -1 means bgood rose before the clock started, and the count then starts at the first gated edge.
.meas tran first_wake when v(clk_wake)={vdd/2} rise=1
.meas tran good_wake when v(bgood_wake)={vdd/2} rise=1
.meas tran fall_wake when v(reset_wake)={vdd/2} fall=1
.meas tran reset_edges param='floor((fall_wake-first_wake)/tclk)-max(floor((good_wake-first_wake)/tclk),-1)'
.meas tran reset_release_ns param='1e9*(fall_wake-first_wake-floor((fall_wake-first_wake)/tclk)*tclk)'

.meas tran good_restart when v(bgood_wake)={vdd/2} rise=3
.meas tran fall_restart when v(reset_wake)={vdd/2} fall=2
.meas tran reset_edges_restart param='floor((fall_restart-first_wake)/tclk)-max(floor((good_restart-first_wake)/tclk),-1)'

.meas tran first_phase when v(clk_phase)={vdd/2} rise=1
.meas tran good_before when v(bgood_phase)={vdd/2} rise=1
.meas tran fall_before when v(reset_phase)={vdd/2} fall=1
.meas tran reset_edges_before param='floor((fall_before-first_phase)/tclk)-max(floor((good_before-first_phase)/tclk),-1)'
.meas tran good_lead_ns param='1e9*(first_phase+(floor((good_before-first_phase)/tclk)+1)*tclk-good_before)'
.meas tran good_after when v(bgood_phase)={vdd/2} rise=2
.meas tran fall_after when v(reset_phase)={vdd/2} fall=2
.meas tran reset_edges_after param='floor((fall_after-first_phase)/tclk)-max(floor((good_after-first_phase)/tclk),-1)'
.meas tran good_lag_ns param='1e9*(good_after-first_phase-floor((good_after-first_phase)/tclk)*tclk)'

.meas tran first_late when v(clk_late)={vdd/2} rise=1
.meas tran good_late when v(bgood_late)={vdd/2} rise=1
.meas tran fall_late when v(reset_late)={vdd/2} fall=1
.meas tran reset_edges_late param='floor((fall_late-first_late)/tclk)-max(floor((good_late-first_late)/tclk),-1)'

* count the power-up cases on the grid of the full supply
.meas tran first_set when v(clk_set)={vdd/2} rise=1 td={tramp}
.meas tran good_set when v(bgood_set)={vdd/2} rise=1
.meas tran fall_set when v(reset_set)={vdd/2} fall=1
.meas tran reset_edges_set param='floor((fall_set-first_set)/tclk)-max(floor((good_set-first_set)/tclk),-1)'
.meas tran first_clear when v(clk_clear)={vdd/2} rise=1 td={tramp}
.meas tran good_clear when v(bgood_clear)={vdd/2} rise=1
.meas tran fall_clear when v(reset_clear)={vdd/2} fall=1
.meas tran reset_edges_clear param='floor((fall_clear-first_clear)/tclk)-max(floor((good_clear-first_clear)/tclk),-1)'

* hold reset from 1.2 V of the ramp until bgood rises
* The hvt PMOS of the standard cells leave reset low below about 1.15 V at slow (-40 C).
.meas tran level_set_min min v(level_set) from={1.2/vdd*tramp} to={tedge+17.25*tclk}
.meas tran level_clear_min min v(level_clear) from={1.2/vdd*tramp} to={tedge+17.25*tclk}
.meas tran powerup_reset_min param='min(level_set_min,level_clear_min)'

* hold ready low over the same window, and raise it after reset falls
.meas tran ready_set_max max v(ready_level_set) from={1.2/vdd*tramp} to={tedge+17.25*tclk}
.meas tran ready_clear_max max v(ready_level_clear) from={1.2/vdd*tramp} to={tedge+17.25*tclk}
.meas tran powerup_ready_max param='max(ready_set_max,ready_clear_max)'
* Look from bgood on, because ready can pass half the supply while vdd ramps in its first 5 ns
.meas tran rise_ready_wake when v(ready_wake)={vdd/2} rise=1 td={tedge+3.25*tclk}
.meas tran ready_lag_ns param='1e9*(rise_ready_wake-fall_wake)'

.end
