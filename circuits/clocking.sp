* clocking: clock gate and reset counter
.subckt clocking clk_in enable clk reset vdd vss

* gate clk_in with enable
* The x4 gate drives the quantizer directly, because a separate clock buffer would add a stage to the decision delay.
Xgate clk_in enable vss vss vdd vdd clk sky130_fd_sc_hd__dlclkp_4

* count 24 gated clock edges
* The counter runs on the gated clock, so it sees exactly the clk_in edges after enable and stays idle in sleep.
* Stage 0 is held at zero once the last flag is set, which stops the ripple.
Xhold done q0 vss vss vdd vdd d0 sky130_fd_sc_hd__nor2_1
Xcount0 clk d0 enable vss vss vdd vdd q0 q0_b sky130_fd_sc_hd__dfrbp_1
Xcount1 q0_b q1_b enable vss vss vdd vdd q1 q1_b sky130_fd_sc_hd__dfrbp_1
Xcount2 q1_b q2_b enable vss vss vdd vdd q2 q2_b sky130_fd_sc_hd__dfrbp_1
Xcount3 q2_b q3_b enable vss vss vdd vdd q3 q3_b sky130_fd_sc_hd__dfrbp_1

* set the flags on the 16th and 24th edges
* The 8s bit falls on the 16th edge and rises again on the 24th. The held DAC1
* reference needs the extra cycles to settle after the bias does.
Xflag q3_b vdd enable vss vss vdd vdd flag sky130_fd_sc_hd__dfrtp_1
Xdone q3 flag enable vss vss vdd vdd done sky130_fd_sc_hd__dfrtp_1

* drive the integrator reset switches
Xreset done vss vss vdd vdd reset sky130_fd_sc_hd__inv_4
Cw_reset reset vss 20f

.ends clocking
