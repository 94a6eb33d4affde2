# kawa-tally datasheet

kawa-tally is a second-order, single-bit, continuous-time delta-sigma modulator for the current and voltage telemetry channel of a power-management chip, in SKY130 (sky130A). It converts a differential input over an 80 kHz band with a 20.48 MHz clock (oversampling ratio 128) and delivers a bitstream, which the sinc3 decimator in `rtl/decimator.sv` turns into 22-bit words at 160 kS/s. The channel is duty-cycled: you raise enable to wake it, take words while it converts, and lower enable to put it to sleep, where it draws about a microampere.

Both integrators are active-RC stages with folded-cascode OTAs. Both DACs steer current into the integrators' virtual grounds, so each DAC weight is a resistor ratio times the 0.5 V reference. A res_high_po resistor in series with the second integrating capacitor gives DAC2 a proportional path, which compensates the half-cycle delay of the retiming latch without a third DAC.

## Using the IP

1. Supply vdd from 1.62 to 1.98 V. The IP may see enable high while the supply ramps.
2. Drive inp and inn around 0.9 V. Full scale is 1.0 V differential peak (0.5 V peak per side), and the input resistors present 50 kOhm per side at typical.
3. Give vref 0.5 V. It sets every current through a res_high_po V-to-I converter and draws no DC current.
4. Run clk at 20.48 MHz with a 50% duty cycle. It may stop at either level while enable is low, and must run again within 1 us after enable rises.
5. Raise enable. The first valid bit follows within 2 us. ready rises when the integrators are released, 7 gated clock edges after the bias is good, and the decimator starts from it.
6. Load bit with one standard-cell input, for example the decimator's flip-flop, and connect ready to the decimator's ready input. The quantizer matches the load of bit on its internal complement.
7. Lower enable to sleep. Every bias current turns off and every inner node is tied, whatever the level at which the clock stopped.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | analog input | differential input, 0.9 V common mode, 0.5 V peak per side at full scale |
| vref | analog input | 0.5 V reference |
| clk | input | 20.48 MHz clock |
| enable | input | high converts, low sleeps |
| bit | output | NRZ bitstream, 1 for a positive input, updated on the falling clock edge |
| ready | output | high once the integrators are released, low while enable is low and through a supply ramp |
| vdd, vss | supply | 1.62 to 1.98 V |

The decimator's ports are in the README.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 20.48 MHz, 50% duty, rising and falling edges of 0.5 ns |
| Input common mode | 0.9 V |
| Reference | 0.5 V through up to 1 kOhm |

The corners of every figure below are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V, 85 C) and fast (ff, 1.98 V, 85 C), with the passives at their matching corners, as `signoff/kawa_tally.limits.toml` defines them. A further configuration, `signoff/crossed.toml`, runs the shortest benches where process, supply, temperature and passives pull against each other.

## Figures per corner

Each figure names its source. Extracted means that the drawn first integrator is simulated as Magic extracted it (capacitance, no wire resistance) with the other blocks as schematics with junction areas and estimated wire loads. Model means the loop model, whose parameters come from block runs at the same corner. ngspice's devices are silent in a transient, so the noise figure is an estimate from .noise.

<!-- figures: written by scripts/datasheet.py from a signoff run; do not edit -->
Figures from `signoff run signoff/kawa_tally.toml` of 2026-12-24 00:15 UTC, which ended in SIGNOFF OPEN. Where a row runs several inputs or samples at a corner, the cell gives the least and the greatest. Mismatch rows run at typical.

| Figure | Unit | Limit | Source | typical | slow | slow_hot | fast |
|---|---|---|---|---|---|---|---|
| Model with slow-corner block parameters: SNDR of the bitstream, -6 dBFS 10 kHz sine, 80 kHz band | dB | at least 70 | model |  | 78.96 |  |  |
| Model with slow-corner block parameters: SNDR, stretch (stretch) | dB | at least 76 | model |  | 78.96 |  |  |
| Transistors: fraction of ones at half of full scale, 256 cycles after 32 |  | at least 0.73, at most 0.77 | extracted | 0.75 |  |  |  |
| Transistors: fraction of ones at half of full scale, 256 cycles after 32 |  | at least 0.73, at most 0.77 | extracted | 0.75 | 0.75 | 0.7461 | 0.75 |
| Transistors with mismatch: fraction of ones at half of full scale, 256 cycles after 32 |  | at least 0.73, at most 0.77 | extracted | 0.75 |  |  |  |
| Transistors: enable to first valid bit (supply current within 2%, integrator common modes within 10 mV of 0.9 V) | us | at most 2 | extracted | 1.025 | 1.172 | 1.123 | 0.8789 |
| Transistors with mismatch: enable to first valid bit, whose common-mode window depends on matching | us | at most 2 | extracted | 1.025 to 1.074 |  |  |  |
| Transistors: first integrator output, peak deviation of either side from 0.9 V, 256 cycles after 32 | V | at most 0.25 | extracted | 0.0888 to 0.1341 | 0.06587 to 0.1009 | 0.0596 to 0.09702 | 0.1075 to 0.2011 |
| Transistors: second integrator output, peak deviation of either side from 0.9 V, 256 cycles after 32 | V | at most 0.25 | extracted | 0.07386 to 0.09195 | 0.05401 to 0.06622 | 0.04485 to 0.06134 | 0.1013 to 0.1845 |
| Transistors: active power | mW | at most 2.2 | extracted | 1.146 |  |  |  |
| First integrator, extracted once drawn: phase margin of the differential loop | deg | at least 55 | extracted | 79.92 | 81.24 | 80.92 | 78.79 |
| First integrator, extracted once drawn: phase margin of the CMFB loop | deg | at least 55 | extracted | 76.79 | 76.62 | 80.65 | 77.5 |
| Second integrator: phase margin of the differential loop | deg | at least 55 | schematic | 64.85 | 62.16 | 68.44 | 67.3 |
| Second integrator: phase margin of the CMFB loop | deg | at least 55 | schematic | 87.01 | 88.84 | 89.66 | 85.4 |
| Bias generator: phase margin of the V-to-I loop | deg | at least 55 | extracted | 63.32 | 63.98 | 67.32 | 62.15 |
| Bias generator: start-up from a supply ramp, to reference current within 2% of final | us | at most 2 | schematic | 0.4381 | 0.6022 | 0.5597 | 0.3398 |
| Schematic quantizer with wire loads, 10 mV overdrive: rising clock edge to valid decision at the retiming latch | ns | at most 5 | schematic |  | 0.9431 |  |  |
| Estimate from .noise: first integrator with DAC1, input-referred, 20 Hz to 80 kHz | uVrms | at most 60 | extracted | 39.85 | 37.03 | 46.22 | 41.08 |
| Transistors with mismatch: untrimmed input offset, sigma (stretch) | mV | at most 3 | extracted |  |  |  |  |
| Transistors: fraction of ones at -0.5 of full scale (stretch) |  | none | extracted | 0.25 |  |  |  |
| Transistors: fraction of ones at zero input (stretch) |  | none | extracted | 0.4961 |  |  |  |
| Model with typical block parameters: fraction of ones at -0.5 of full scale (stretch) |  | none | model | 0.2539 |  |  |  |
| Model with typical block parameters: fraction of ones at zero input (stretch) |  | none | model | 0.5 |  |  |  |
| Model with typical block parameters: fraction of ones at +0.5 of full scale (stretch) |  | none | model | 0.75 |  |  |  |
| Decimator RTL: self-checking bench failures |  | at most 0 | schematic | 0 |  |  |  |
| Decimator RTL: outputs unknown after reset |  | at most 0 | schematic | 0 |  |  |  |
| Decimator routed: worst setup slack, slow corner, 5% derate | ns | at least 0 | schematic | 29.03 |  |  |  |
| Decimator routed: worst hold slack, slow corner, 5% derate | ns | at least 0 | schematic | 0.4107 |  |  |  |
| Decimator routed: worst setup slack, fast corner, 5% derate | ns | at least 0 | schematic | 36.43 |  |  |  |
| Decimator routed: worst hold slack, fast corner, 5% derate | ns | at least 0 | schematic | 0.1065 |  |  |  |
| Decimator routed: detailed-routing violations |  | at most 0 | schematic | 0 |  |  |  |
| Transistors: DAC1 full scale against vref/Rin, mean of sink and source | % | at least -0.5, at most 0.5 | extracted | 0.09975 | -0.1937 | 0.2428 | 0.2566 |
| Transistors: change of DAC1 full scale for a 10 K step during conversion | % | at least -0.2, at most 0.2 | extracted | 0.0172 | 0.04879 | 0.0278 | 0.02025 |
| Clocking cell: gated clock edges from bgood rising to reset falling, bgood in the high phase of the clock |  | at least 7, at most 8 | schematic | 7 | 7 | 7 | 7 |
| Clocking cell: gated clock edges from bgood rising to reset falling, bgood 0.5 ns before a rising edge |  | at least 7, at most 8 | schematic | 7 | 7 | 7 | 7 |
| Clocking cell: gated clock edges from bgood rising to reset falling, bgood 0.6 ns after a rising edge |  | at least 7, at most 8 | schematic | 7 | 7 | 7 | 7 |
| Clocking cell: gated clock edges to reset falling, clock starting 1 us after bgood |  | at least 7, at most 8 | schematic | 7 | 7 | 7 | 7 |
| Clocking cell: gated clock edges from the second bgood rising to reset falling, enable dropped after four counted edges |  | at least 7, at most 8 | schematic | 7 | 7 | 7 | 7 |
| Clocking cell: gated clock edges from bgood rising to reset falling after a supply ramp, flip-flops forced to release reset |  | at least 7, at most 8 | schematic | 7 | 7 | 7 | 7 |
| Clocking cell: gated clock edges from bgood rising to reset falling after a supply ramp, flip-flops forced to the cleared state |  | at least 7, at most 8 | schematic | 7 | 7 | 7 | 7 |
| Clocking cell: lowest reset level from 1.2 V of a supply ramp until bgood rises, fraction of the supply, enable tied high |  | at least 0.9 | schematic | 0.9983 | 0.9968 | 0.9985 | 0.9978 |
| Clocking cell, 200 fF on reset: releasing clock edge to reset falling | ns | at most 5 | schematic | 0.822 | 1.322 | 1.311 | 0.6306 |
| Clocking cell, one inv_1 on ready: highest ready level from 1.2 V of a supply ramp until bgood rises, fraction of the supply, enable tied high |  | at most 0.1 | schematic | 2.624e-05 | 0.0004405 | 3.531e-05 | 2.541e-05 |
| Clocking cell, one inv_1 on ready: reset falling to ready rising | ns | at most 5 | schematic | 0.2387 | 0.4514 | 0.3962 | 0.1598 |
| Clocking cell with mismatch: gated clock edges from bgood rising to reset falling |  | at least 7, at most 8 | schematic | 7 |  |  |  |
| Clocking cell with mismatch: gated clock edges to reset falling, bgood 0.5 ns before a rising edge |  | at least 7, at most 8 | schematic | 7 |  |  |  |
| Clocking cell with mismatch: lowest reset level from 1.2 V of a supply ramp until bgood rises, fraction of the supply |  | at least 0.9 | schematic | 0.9983 to 0.9983 |  |  |  |
| Transistors: decisions against the sign of v2 beyond the quantizer's offset, 256 cycles after 32 |  | at most 0 | extracted | 0 | 0 | 0 | 0 |
| Transistors with mismatch: decisions against the sign of v2 beyond the quantizer's offset, 256 cycles after 32 |  | at most 0 | extracted | 0 |  |  |  |
| Transistors: DAC1 charge left by each bit transition whatever its direction, against one cycle of full-scale charge | ppm | at least -200, at most 200 | extracted | 30.9 | 92.8 | 39.6 | -18.73 |
| Transistors: falling clock edge to the crossing of bit and bit_b, rising bits less falling bits | ps | at least -10, at most 10 | extracted | 1.148 | 1.935 | 1.326 | 0.9342 |
| Transistors: fraction of ones at half of full scale after a supply ramp with enable high, sequencer powered up released, 64 cycles after 32 |  | at least 0.73, at most 0.77 | extracted | 0.75 | 0.75 |  |  |
| Transistors: fraction of ones at half of full scale after a supply ramp with enable high, sequencer powered up cleared, 64 cycles after 32 |  | at least 0.73, at most 0.77 | extracted | 0.75 | 0.75 |  |  |
| Transistors: decisions against the sign of v2 after a supply ramp, 64 cycles after 32 |  | at most 0 | extracted | 0 | 0 |  |  |
| Transistors: enable to first valid bit, clock stopped before enable and running again from 1 us after it | us | at most 2 | extracted | 1.367 | 1.416 | 1.416 | 1.367 |
| Transistors: supply current in sleep, entered with the clock stopped low or high, from the intended start or with the bias loops latched on, or at power-up with the clock high and its gate open or closed | uA | at least -0.1, at most 2 | extracted | 0.002973 to 0.005121 | -0.002952 to 0.00035 | 0.01097 to 0.0148 | 0.9951 to 0.9967 |
| Transistors with mismatch: supply current in sleep, every way of entering it | uA | at least -0.1, at most 2 | extracted | 0.002264 to 0.005699 |  |  |  |
| Transistors: enable to first valid bit after a sleep entered with the clock stopped high, or started with the bias loops latched on | us | at most 2 | extracted |  | 1.172 to 1.27 |  |  |

Sleep current per way of entering sleep (uA, extracted first integrator):

| Sequence | typical | slow | slow_hot | fast |
|---|---|---|---|---|
| 0: converting, clock stopped low, then enable low | 0.005069 | 0.0002538 | 0.01416 | 0.9967 |
| 1: converting, clock stopped high, then enable low | 0.005088 | 0.0002928 | 0.01415 | 0.9967 |
| 2: asleep from the intended start | 0.005121 | 0.00035 | 0.0148 | 0.9963 |
| 3: asleep from every bias loop latched on | 0.002973 | -0.002952 | 0.01097 | 0.9951 |
| 4: supply ramp, enable low, clock high, gate latch open | 0.004717 | -0.0005033 | 0.01319 | 0.9962 |
| 5: supply ramp, enable low, clock high, gate latch closed | 0.004704 | -0.0005142 | 0.01318 | 0.9962 |
<!-- end of figures -->

## Accuracy

DAC1's full scale is vref times the ratio of Rbias to Rin, and both DACs follow the reference at every moment. The table above gives its error against vref/Rin at each corner (dac1_gain_error) and its change for a 10 K step in temperature during conversion (dac1_drift). The input offset is reported untrimmed: its sigma over 12 mismatch samples at typical is the figure offset_sigma. The offset bench refers the drift of v1 to the input with the nominal Rin and C1 (50 kOhm and 9 pF), while the first integrator as that bench drives it moves v1 by less than that for a given input, so offset_sigma reads the input offset low. The res_high_po model of the PDK carries no voltage coefficient and no flicker noise, so neither is in any figure. The input resistors are wide units for that reason.

## Linearity

The table gives the transistor loop on a -6 dBFS sine over 4096 cycles (`make sine`), read through a Hann window over the 80 kHz band, and the loop model on the same record with the same estimator. Both have their devices silent, so these are quantization noise and distortion only.

| Source | Corner | SNDR (dB) | Second harmonic (dBc) | Third harmonic (dBc) | Run |
|---|---|---|---|---|---|
| transistors, extracted first integrator | slow | 76.4 | -83.3 | -78.5 | `signoff sim signoff/kawa_tally.toml sine --corner slow`, 2026-12-22 05:57 UTC |
| transistors, extracted first integrator | typical | 73.9 | -82.1 | -78.7 | the same at typical, 05:57 UTC |
| model | slow | 79.7 | -83.1 | -91.5 | `make sweep`, 07:03 UTC |
| model | typical | 79.2 | -83.6 | -90.7 | `make sweep`, 07:03 UTC |

The transistors fall 3 to 5 dB short of the model on this record, and their third harmonic lies about 12 dB above the model's. Neither is explained yet, so the model's SNDR row is optimistic by about that much. Each harmonic is the power of its bin and its two neighbours on one record, which scatter by a few dB with the quantization noise. The design notes give the same record for the circuit before its DAC transitions were made symmetric (65.6 dB at slow, second harmonic -66.0 dBc).

The loop model's SNDR against input level, with its noise, over 65,536 cycles (`make sweep`):

![SNDR against input level](sndr_sweep.png)

The values and their run are in `doc/sweep.md`.

## Power

At typical the modulator draws 637 uA (the power figure above). It divides into the first integrator with DAC1 (316 uA), the bias generator (206 uA), the second integrator with DAC2 (80 uA), the quantizer (33 uA) and the clocking cell (3 uA). These come from each block's bench at typical in the design notes, the quantizer's and the clocking cell's from before the quantizer's slave was mirrored, and they add up to the total within 1 uA.

## Wake, sleep and the clock

The wake time runs from enable rising to the first bit after which the supply current stays within 2% of its final value and both integrators' common modes within 10 mV of 0.9 V. The first integrator's common mode is the last condition to hold. With the clock running again 1 us after enable, wake takes longer (wake_late_clock), and it stays inside 2 us.

The sleep table above gives the current for every way of entering sleep that the `sleep` bench runs. The clock may stop at either level before enable falls. An AND gate after the clock gate holds the quantizer's clock low in sleep, so no latch is clocked against its sleep tie.

## Overload

An input beyond full scale saturates the loop: every bit is a one and the integrators leave their linear range. The `overload` bench holds 1.1 of full scale for 96 cycles after enable and then steps the input to half of full scale. Recovery is counted from the step to the first cycle after which both integrators stay within 0.25 V of 0.9 V per side and the next 64 bits hold 0.75 of ones within 0.02 (`signoff sim signoff/kawa_tally.toml overload --corner typical,slow`, 2026-12-22 05:58 UTC):

| Corner | Ones under overload | v1 peak (V) | v2 peak (V) | Recovery (cycles) | Recovery (us) | Ones after recovery |
|---|---|---|---|---|---|---|
| typical | 1.0 | 0.493 | 0.877 | 34 | 1.66 | 0.747 |
| slow | 1.0 | 0.436 | 0.836 | 36 | 1.76 | 0.744 |

Keep the input within full scale. After an overload, discard every decimator word whose response holds bits from the overload or from the 2 us after it, which is at most the next four words. This rule holds for an overload held from enable to cycle 96, as in the bench. After 96 cycles of overload past the wake the recovery takes longer than 2 us, and the rule does not hold.

## Decimator

The decimator filters the bitstream with a sinc3 response and decimates it by 128. Every word is strobed for one clock cycle, 0 with no ones, 2^20 at zero input and 2^21 with all ones. The decimator is released when enable and the modulator's ready are both high, and two flip-flops synchronise that release. Enable low or ready low clears the synchroniser, the wake counter, the filter and the valid flag at once, with or without a clock. Because ready is low through a supply ramp, this also holds after a power-up with enable already high. The count starts at the synchronised release edge (the second rising clock edge after the release), so the first three words are strobed with valid low, and valid rises with the fourth word, on the 512th rising edge after the synchronised release edge (about 25 us). A bit first appears in a word at most 131 cycles after it is decided, and the filter's group delay is 190.5 cycles (9.3 us).

The decimator is placed and routed with the PDK's stock OpenROAD flow on sky130_fd_sc_hd at 20.48 MHz, and timed at the slow and fast Liberty corners with a 5% derate. The slacks and routing violations are the decimator rows of the table above.

## Layout

The first integrator is drawn by `layout/integrator1.py`: 609 um by 140 um. The input pair and the DAC1 sources are common-centroid, and every port and inner net is labelled on one metal2 channel.

![First integrator](integrator1_layout.png)
