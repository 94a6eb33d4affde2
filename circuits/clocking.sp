* clocking: clock gate and reset sequencer
.subckt clocking clk_in enable bgood clk reset vdd vss

* gate clk_in with enable
Xgate clk_in enable vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* force the gated clock low while enable is low
* The gate's latch takes enable only in the low phase of clk_in, so a clock that stops high, or a
* latch that powers up open, would otherwise leave the quantizer clocked through the whole sleep.
* The AND stands after the gate, so that a rising enable still starts the clock on a whole pulse.
Xforce gclk enable vss vss vdd vdd clk sky130_fd_sc_hd__and2_4

* clear the sequencer unless enable and bgood are both high
* The clear is asynchronous and holds through any supply ramp, because bgood is low from the start of the ramp.
Xclear enable bgood vss vss vdd vdd clear_b sky130_fd_sc_hd__and2_1
Xtie vss vss vdd vdd one tie_low sky130_fd_sc_hd__conb_1

* synchronise the release of the clear
* The first two stages resolve a release that lands near a clock edge.
Xsync1 clk one clear_b vss vss vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
Xsync2 clk q1 clear_b vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtp_1

* count the remaining gated edges
* Every stage runs on the gated clock itself. Reset falls on the 7th gated edge after the release, or on the 8th
* when the release misses the recovery time of the first stage.
Xcount3 clk q2 clear_b vss vss vdd vdd q3 sky130_fd_sc_hd__dfrtp_1
Xcount4 clk q3 clear_b vss vss vdd vdd q4 sky130_fd_sc_hd__dfrtp_1
Xcount5 clk q4 clear_b vss vss vdd vdd q5 sky130_fd_sc_hd__dfrtp_1
Xcount6 clk q5 clear_b vss vss vdd vdd q6 sky130_fd_sc_hd__dfrtp_1
Xdone clk q6 clear_b vss vss vdd vdd done sky130_fd_sc_hd__dfrtp_1

* drive the integrator reset switches
Xreset done vss vss vdd vdd reset sky130_fd_sc_hd__inv_4
Cw_reset reset vss 20f

.ends clocking
