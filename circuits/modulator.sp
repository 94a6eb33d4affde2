* kawa-tally modulator top level
.subckt modulator inp inn vref clk enable bit ready vdd vss

* Bias, common mode and timing
xbias vref enable vcm ib1 ibd1 ib2 ibd2 ibq bgate bgate bgood vdd vss bias
xclocking clk enable bgood qclk reset ready vdd vss clocking

* Loop filter, break ports joined
xint1 inp inn v1p v1n v1p v1n vg1p vg1n cm1 cm1 bit bit_b reset enable vcm ib1 ibd1 vdd vss integrator1
xint2 v1p v1n v2p v2n v2p v2n vg2p vg2n cm2 cm2 bit bit_b reset enable vcm ib2 ibd2 vdd vss integrator2

* Quantizer and DAC drivers
xquantizer v2p v2n qclk bit bit_b ibq enable vdd vss quantizer
.ends modulator
