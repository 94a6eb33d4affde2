# kawa-tally

kawa-tally is a second-order, single-bit, continuous-time delta-sigma modulator for the current and voltage telemetry channel of a power-management chip in SKY130. It converts an 80 kHz band at a 20.48 MHz clock (OSR 128) from a 1.62 to 1.98 V supply over -40 to 85 C, and is duty-cycled: it wakes, converts and sleeps. Full scale is 1.0 V differential peak around 0.9 V. The clock, the enable and a 0.5 V reference come from outside.

Both DACs steer current into the integrators' virtual grounds, so each DAC weight is a resistor ratio times the reference. A res_high_po resistor Rz in series with the second integrating capacitor gives DAC2 a proportional path beside its integral one. That path restores the loop filter for the half-cycle delay of the retiming latch, without a third DAC or a summing amplifier.

```
 inp,inn --Rin--+---- C1 ----+         +--R2--+--- Rz -- C2 ---+
                |            |         |      |                |
                +--[ OTA1 ]--+-- v1 ---+      +--[ OTA2 ]------+-- v2 --> preamp > StrongARM > SR > retime --+--> bit
                     ^                              ^                     (rising edge)        (falling edge) |
          DAC1 +/-10 uA                   DAC2 +/-0.53 uA                                                     |
                     +------------------------------+------------------- bit, bit_b (NRZ, half a period later) --+
 vref 0.5 V --> bias: OTA + res_high_po V-to-I --> Iref = vref/Rbias, VCM = 0.9 V, mirrored currents, bias-good, power-down
 clk, enable --> clocking: gated clock, forced low while enable is low, integrator reset until 7 clock edges after bias-good, ready
```

## Results

<!-- results: written by scripts/results.py from the last signoff run; do not edit -->
Every figure below comes from the run of `signoff run signoff/kawa_tally.toml` of 2026-12-24 00:15 UTC, which ended in SIGNOFF OPEN. Rows marked extracted simulate the drawn first integrator as Magic extracted it (capacitance, no wire resistance), with the other blocks as schematics with junction areas. The status column says 'on the schematic' while any other block of a row's bench is a schematic. The noise figure is an estimate from .noise. Rows whose parts are not built yet stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | First integrator |
|---|---|---|---|---|---|---|---|---|
| Model with slow-corner block parameters: SNDR of the bitstream, -6 dBFS 10 kHz sine, 80 kHz band | at least 70 | 78.956 | dB | slow | 78.956 | 78.956 | met on the schematic |  |
| Model with slow-corner block parameters: SNDR, stretch | at least 76 | 78.956 | dB | slow | 78.956 | 78.956 | met on the schematic (stretch) |  |
| Transistors: fraction of ones at half of full scale, 256 cycles after 32 | at least 0.73, at most 0.77 | 0.75 |  | typical input_fraction=0.5 | 0.75 | 0.75 | met on the schematic | extracted |
| Transistors: fraction of ones at half of full scale, 256 cycles after 32 | at least 0.73, at most 0.77 | 0.74609 |  | slow_hot input_fraction=0.5 | 0.74609 | 0.75 | met on the schematic | extracted |
| Transistors with mismatch: fraction of ones at half of full scale, 256 cycles after 32 | at least 0.73, at most 0.77 | 0.75 |  | typical input_fraction=0.5 sample 1 | 0.75 | 0.75 | met on the schematic | extracted |
| Transistors: enable to first valid bit (supply current within 2%, integrator common modes within 10 mV of 0.9 V) | at most 2 | 1.1719 | us | slow | 0.8789 | 1.1719 | met on the schematic | extracted |
| Transistors with mismatch: enable to first valid bit, whose common-mode window depends on matching | at most 2 | 1.0742 | us | typical sample 3 | 1.0254 | 1.0742 | met on the schematic | extracted |
| Transistors: first integrator output, peak deviation of either side from 0.9 V, 256 cycles after 32 | at most 0.25 | 0.20109 | V | fast input_fraction=-0.5 | 0.059596 | 0.20109 | met on the schematic | extracted |
| Transistors: second integrator output, peak deviation of either side from 0.9 V, 256 cycles after 32 | at most 0.25 | 0.1845 | V | fast input_fraction=-0.5 | 0.044854 | 0.1845 | met on the schematic | extracted |
| Transistors: active power | at most 2.2 | 1.1456 | mW | typical input_fraction=0.5 | 1.1456 | 1.1456 | met on the schematic | extracted |
| First integrator, extracted once drawn: phase margin of the differential loop | at least 55 | 78.791 | deg | fast | 78.791 | 81.239 | met on the schematic | extracted |
| First integrator, extracted once drawn: phase margin of the CMFB loop | at least 55 | 76.624 | deg | slow | 76.624 | 80.647 | met on the schematic | extracted |
| Second integrator: phase margin of the differential loop | at least 55 | 62.165 | deg | slow | 62.165 | 68.443 | met on the schematic |  |
| Second integrator: phase margin of the CMFB loop | at least 55 | 85.405 | deg | fast | 85.405 | 89.658 | met on the schematic |  |
| Bias generator: phase margin of the V-to-I loop | at least 55 | 62.153 | deg | fast | 62.153 | 67.316 | met on the schematic | extracted |
| Bias generator: start-up from a supply ramp, to reference current within 2% of final | at most 2 | 0.60216 | us | slow | 0.33981 | 0.60216 | met on the schematic |  |
| Schematic quantizer with wire loads, 10 mV overdrive: rising clock edge to valid decision at the retiming latch | at most 5 | 0.9431 | ns | slow | 0.9431 | 0.9431 | met on the schematic |  |
| Estimate from .noise: first integrator with DAC1, input-referred, 20 Hz to 80 kHz | at most 60 | 46.223 | uVrms | slow_hot | 37.026 | 46.223 | met on the schematic | extracted |
| Transistors with mismatch: untrimmed input offset, sigma | at most 3 | 1.0223 | mV | typical, sigma of 12 samples | 1.0223 | 1.0223 | met on the schematic (stretch) | extracted |
| Transistors: fraction of ones at -0.5 of full scale | no limit | 0.25 |  | typical input_fraction=-0.5 | 0.25 | 0.25 | measured on the schematic (stretch) | extracted |
| Transistors: fraction of ones at zero input | no limit | 0.49609 |  | typical input_fraction=0 | 0.49609 | 0.49609 | measured on the schematic (stretch) | extracted |
| Model with typical block parameters: fraction of ones at -0.5 of full scale | no limit | 0.25391 |  | typical | 0.25391 | 0.25391 | measured on the schematic (stretch) |  |
| Model with typical block parameters: fraction of ones at zero input | no limit | 0.5 |  | typical | 0.5 | 0.5 | measured on the schematic (stretch) |  |
| Model with typical block parameters: fraction of ones at +0.5 of full scale | no limit | 0.75 |  | typical | 0.75 | 0.75 | measured on the schematic (stretch) |  |
| Decimator RTL: self-checking bench failures | at most 0 | 0 |  | typical | 0 | 0 | met |  |
| Decimator RTL: outputs unknown after reset | at most 0 | 0 |  | typical | 0 | 0 | met |  |
| Decimator routed: worst setup slack, slow corner, 5% derate | at least 0 | 29.032 | ns | typical | 29.032 | 29.032 | met |  |
| Decimator routed: worst hold slack, slow corner, 5% derate | at least 0 | 0.4107 | ns | typical | 0.4107 | 0.4107 | met |  |
| Decimator routed: worst setup slack, fast corner, 5% derate | at least 0 | 36.426 | ns | typical | 36.426 | 36.426 | met |  |
| Decimator routed: worst hold slack, fast corner, 5% derate | at least 0 | 0.1065 | ns | typical | 0.1065 | 0.1065 | met |  |
| Decimator routed: detailed-routing violations | at most 0 | 0 |  | typical | 0 | 0 | met |  |
| Transistors: DAC1 full scale against vref/Rin, mean of sink and source | at least -0.5, at most 0.5 | 0.25655 | % | fast | -0.19365 | 0.25655 | met on the schematic | extracted |
| Transistors: change of DAC1 full scale for a 10 K step during conversion | at least -0.2, at most 0.2 | 0.048795 | % | slow | 0.0172 | 0.048795 | met on the schematic | extracted |
| Clocking cell: gated clock edges from bgood rising to reset falling, bgood in the high phase of the clock | at least 7, at most 8 | 7 |  | typical | 7 | 7 | met on the schematic |  |
| Clocking cell: gated clock edges from bgood rising to reset falling, bgood 0.5 ns before a rising edge | at least 7, at most 8 | 7 |  | typical | 7 | 7 | met on the schematic |  |
| Clocking cell: gated clock edges from bgood rising to reset falling, bgood 0.6 ns after a rising edge | at least 7, at most 8 | 7 |  | typical | 7 | 7 | met on the schematic |  |
| Clocking cell: gated clock edges to reset falling, clock starting 1 us after bgood | at least 7, at most 8 | 7 |  | typical | 7 | 7 | met on the schematic |  |
| Clocking cell: gated clock edges from the second bgood rising to reset falling, enable dropped after four counted edges | at least 7, at most 8 | 7 |  | typical | 7 | 7 | met on the schematic |  |
| Clocking cell: gated clock edges from bgood rising to reset falling after a supply ramp, flip-flops forced to release reset | at least 7, at most 8 | 7 |  | typical | 7 | 7 | met on the schematic |  |
| Clocking cell: gated clock edges from bgood rising to reset falling after a supply ramp, flip-flops forced to the cleared state | at least 7, at most 8 | 7 |  | typical | 7 | 7 | met on the schematic |  |
| Clocking cell: lowest reset level from 1.2 V of a supply ramp until bgood rises, fraction of the supply, enable tied high | at least 0.9 | 0.9968 |  | slow | 0.9968 | 0.99849 | met on the schematic |  |
| Clocking cell, 200 fF on reset: releasing clock edge to reset falling | at most 5 | 1.3221 | ns | slow | 0.6306 | 1.3221 | met on the schematic |  |
| Clocking cell, one inv_1 on ready: highest ready level from 1.2 V of a supply ramp until bgood rises, fraction of the supply, enable tied high | at most 0.1 | 0.00044051 |  | slow | 2.5413e-05 | 0.00044051 | met on the schematic |  |
| Clocking cell, one inv_1 on ready: reset falling to ready rising | at most 5 | 0.45139 | ns | slow | 0.15984 | 0.45139 | met on the schematic |  |
| Clocking cell with mismatch: gated clock edges from bgood rising to reset falling | at least 7, at most 8 | 7 |  | typical sample 1 | 7 | 7 | met on the schematic |  |
| Clocking cell with mismatch: gated clock edges to reset falling, bgood 0.5 ns before a rising edge | at least 7, at most 8 | 7 |  | typical sample 1 | 7 | 7 | met on the schematic |  |
| Clocking cell with mismatch: lowest reset level from 1.2 V of a supply ramp until bgood rises, fraction of the supply | at least 0.9 | 0.99826 |  | typical sample 3 | 0.99826 | 0.9983 | met on the schematic |  |
| Transistors: decisions against the sign of v2 beyond the quantizer's offset, 256 cycles after 32 | at most 0 | 0 |  | typical input_fraction=-0.5 | 0 | 0 | met on the schematic | extracted |
| Transistors with mismatch: decisions against the sign of v2 beyond the quantizer's offset, 256 cycles after 32 | at most 0 | 0 |  | typical input_fraction=0.5 sample 1 | 0 | 0 | met on the schematic | extracted |
| Transistors: DAC1 charge left by each bit transition whatever its direction, against one cycle of full-scale charge | at least -200, at most 200 | 92.796 | ppm | slow | -18.731 | 92.796 | met on the schematic | extracted |
| Transistors: falling clock edge to the crossing of bit and bit_b, rising bits less falling bits | at least -10, at most 10 | 1.9347 | ps | slow | 0.93422 | 1.9347 | met on the schematic | extracted |
| Transistors: fraction of ones at half of full scale after a supply ramp with enable high, sequencer powered up released, 64 cycles after 32 | at least 0.73, at most 0.77 | 0.75 |  | typical input_fraction=0.5 released=1 | 0.75 | 0.75 | met on the schematic | extracted |
| Transistors: fraction of ones at half of full scale after a supply ramp with enable high, sequencer powered up cleared, 64 cycles after 32 | at least 0.73, at most 0.77 | 0.75 |  | typical input_fraction=0.5 released=0 | 0.75 | 0.75 | met on the schematic | extracted |
| Transistors: decisions against the sign of v2 after a supply ramp, 64 cycles after 32 | at most 0 | 0 |  | typical input_fraction=0.5 released=0 | 0 | 0 | met on the schematic | extracted |
| Transistors: enable to first valid bit, clock stopped before enable and running again from 1 us after it | at most 2 | 1.416 | us | slow clock_delay=20 | 1.3672 | 1.416 | met on the schematic | extracted |
| Transistors: supply current in sleep, entered with the clock stopped low or high, from the intended start or with the bias loops latched on, or at power-up with the clock high and its gate open or closed | at least -0.1, at most 2 | -0.0029524 | uA | slow rewake=0 sequence=3 | -0.0029524 | 0.99673 | met on the schematic | extracted |
| Transistors with mismatch: supply current in sleep, every way of entering it | at least -0.1, at most 2 | 0.0022643 | uA | typical rewake=0 sequence=3 sample 6 | 0.0022643 | 0.0056985 | met on the schematic | extracted |
| Transistors: enable to first valid bit after a sleep entered with the clock stopped high, or started with the bias loops latched on | at most 2 | 1.2695 | us | slow rewake=1 sequence=3 | 1.1719 | 1.2695 | met on the schematic | extracted |
<!-- end of results -->

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | input | 0.9 V common mode, 0.5 V peak per side at full scale, into 50 kOhm |
| vref | input | 0.5 V, no DC load beyond gate leakage |
| clk | input | 20.48 MHz, 0 to vdd, 50% duty, running within 1 us after enable rises; it may stop at either level while enable is low |
| enable | input | high converts, low sleeps with every bias current off, and may already be high while the supply ramps |
| bit | output | NRZ bitstream, 1 means the input is positive, updated on the falling clock edge; load it with one standard-cell input (sky130_fd_sc_hd inv_1 or a flip-flop D pin), which the quantizer matches on bit_b |
| ready | output | high once the integrators are released, 7 gated clock edges after the bias is good; low while enable is low and through a supply ramp; load it with one standard-cell input, the decimator's ready |
| vdd, vss | supply | 1.62 to 1.98 V |

## Set-up

You need the SKY130 PDK (sky130A under `$PDK_ROOT`), ngspice 45, Magic, Icarus Verilog 13 for the decimator, Yosys, OpenROAD and OpenROAD-flow-scripts (under `$FLOW_HOME`) for its routed flow, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command, which checks the layout, runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Draw and extract the first integrator, and match its extracted netlist to its schematic:

    make layout

Run the whole modulator at the typical corner (add `CORNER=slow` for another corner). It draws the layout first, because every bench that holds the first integrator simulates its extracted netlist:

    make sim

Fit the loop model to block runs of the circuits at typical and slow and run it (SNDR of a -6 dBFS 10 kHz sine over 65,536 cycles, and the fractions of ones that are compared with the transistors):

    make model

Sweep the model's SNDR against input level from -80 to 0 dBFS at typical and slow, and write `doc/sweep.md` and `doc/sndr_sweep.png`:

    make sweep

Run the transistor loop on a -6 dBFS sine over 4096 cycles at typical and slow, for its harmonics (about an hour of CPU time per corner):

    make sine

Run the decimator's testbench and its routed flow (see Decimator below):

    make logic

Draw the layout, run the measurement tests (the model tests run the model bench at typical), and run the whole sign-off: first `signoff/integrator1.toml` (the drawn first integrator alone: DRC, LVS and its phase margin on the extracted netlist at every corner), then `signoff/kawa_tally.toml` (the specification's rows at the locked corners) and `signoff/crossed.toml` (each block's shortest benches at corners where process, supply, temperature and passives pull against each other):

    make test

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet, each with its reason. The datasheet, `doc/datasheet.md`, gives every figure per corner with its source and run.

## Layout

The first integrator is drawn by `layout/integrator1.py`, which places every device from its own tables and writes one Magic script. Its area is 609 um by 140 um (85,422 um2, the figure integrator1.area_um2 of `signoff run signoff/integrator1.toml` of 2026-12-22 05:52 UTC, which ended in SIGNOFF PASS). The plot below is drawn by the same script from the shapes it hands to Magic.

![integrator1 layout](doc/integrator1_layout.png)

One metal2 channel runs the length of the cell and carries every net on its own track, with every port labelled at its right end and every inner net at its left end, so that benches can reach inner nets of the extracted netlist by their schematic names. The NMOS devices and C1 sit below the channel, and the PMOS devices, the resistors and the smaller capacitors above it, so that each terminal reaches its track by one metal3 drop. The input pair is a single ABBA array with dummies, the DAC1 sink, its reference and the copy that feeds the PMOS reference are a common-centroid ABCCBA array of separate units with dummies, and the DAC1 source and its reference an ABBA array. The four Rin units of each side are interleaved with the other side's, and the eight C1 units stand in the order PNNPPNNP. The extracted netlist keeps the capacitance of the wiring but no wire resistance.

## Decimator

The decimator in `rtl/decimator.sv` filters the bitstream with a sinc3 response and decimates it by 128, so it delivers one 22-bit word every 6.25 us. It runs on the modulator's clock, takes the same enable and starts from the modulator's ready.

| Port | Direction | Function |
|---|---|---|
| clk | input | the modulator's 20.48 MHz clock |
| enable | input | asynchronous to clk, and low clears the decimator at once, with or without a clock |
| ready | input | the modulator's ready, asynchronous to clk; low clears the decimator as enable low does |
| bitstream | input | the modulator's bit, sampled on the rising edge of clk |
| word[21:0] | output | unsigned, 0 with no ones, 2^20 at zero input (half ones) and 2^21 with all ones |
| strobe | output | high for the one clock cycle that follows each new word |
| valid | output | high from the fourth word after the synchronised release, until enable or ready falls |

The decimator is released when enable and ready are both high, and two flip-flops synchronise that release. The count starts at the synchronised release edge, the second rising edge of clk after the release. Every word is strobed, including the first three, which are not valid because their responses hold bits from the 41 cycles (2 us) that follow the synchronised release edge. The fourth word is the first valid one, and valid rises with it on the 512th rising edge after the synchronised release edge. Because ready is low through a supply ramp, the decimator is also cleared after a power-up with enable already high. The design notes give the timing in full.

Run the decimator's self-checking testbench (Icarus Verilog, compared word by word against a reference model), then place and route it with the PDK's stock OpenROAD flow on sky130_fd_sc_hd at 20.48 MHz and time it at the slow and fast corners with a 5% derate:

    make logic

`make decimator` and `make flow` run the two steps alone.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level `modulator.sp` |
| rtl/ | the decimator in SystemVerilog |
| flow/ | the decimator's OpenROAD flow settings, constraints and corner timing script |
| benches/ | plain ngspice testbenches, one per figure group, and the decimator's testbench with its script |
| scripts/ | the README results table, the datasheet figures, the model sweep, the decimator's flow script and layout plot, and the writer of the decimator's modulator bitstream case |
| kawa_tally/ | the measurements that the benches' post scripts call (fraction of ones, decisions against the quantizer input, SNDR and harmonics, wake time, loop margins, charge per transition), the loop model and its command bench |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| layout/ | the script that draws the first integrator, and the step that prepares its extracted netlist for simulation |
| tests/ | pytest cases of the measurements, their input cases, and the planted faults |
| doc/ | the datasheet, design notes, the design review, the model sweep and plots |
