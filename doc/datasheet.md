# kawa-tally datasheet

kawa-tally is a second-order, single-bit, continuous-time delta-sigma modulator for the current and voltage telemetry channel of a power-management chip, in SKY130 (sky130A). It converts a differential input over an 80 kHz band with a 20.48 MHz clock (oversampling ratio 128) and delivers a bitstream, which the sinc3 decimator in `rtl/decimator.sv` turns into 22-bit words at 160 kS/s. The channel is duty-cycled: you raise enable to wake it, take words while it converts, and lower enable to put it to sleep, where it draws about a microampere.

Both integrators are active-RC stages with folded-cascode OTAs. Both DACs steer current into the integrators' virtual grounds, so each DAC weight is a resistor ratio times the 0.5 V reference. A res_high_po resistor in series with the second integrating capacitor gives DAC2 a proportional path, which compensates the half-cycle delay of the retiming latch without a third DAC.

## Using the IP

1. Supply vdd from 1.62 to 1.98 V. The IP may see enable high while the supply ramps.
2. Drive inp and inn around 0.9 V. Full scale is 1.0 V differential peak (0.5 V peak per side), and the input resistors present 50 kOhm per side at typical.
3. Give vref 0.5 V. It sets every current through a res_high_po V-to-I converter and draws no DC current.
4. Run clk at 20.48 MHz with a 50% duty cycle. It may stop at either level while enable is low, and must run again within 1 us after enable rises.
5. Raise enable. The first valid bit follows within 2 us, and the decimator's valid flag rises with the first word whose whole response follows that wake.
6. Load bit with one standard-cell input, for example the decimator's flip-flop. The quantizer matches that load on its internal complement.
7. Lower enable to sleep. Every bias current turns off and every inner node is tied, whatever the level at which the clock stopped.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | analog input | differential input, 0.9 V common mode, 0.5 V peak per side at full scale |
| vref | analog input | 0.5 V reference |
| clk | input | 20.48 MHz clock |
| enable | input | high converts, low sleeps |
| bit | output | NRZ bitstream, 1 for a positive input, updated on the falling clock edge |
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

The corners of every figure below are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C), slow_hot (ss, 1.62 V, 85 C) and fast (ff, 1.98 V, -40 C), with the passives at their matching corners, as `signoff/kawa_tally.limits.toml` defines them. A further configuration, `signoff/crossed.toml`, runs the shortest benches where process, supply, temperature and passives pull against each other.

## Figures per corner

Each figure names its source. Extracted means that the drawn first integrator is simulated as Magic extracted it (capacitance, no wire resistance) with the other blocks as schematics with junction areas and estimated wire loads. Model means the loop model, whose parameters come from block runs at the same corner. ngspice's devices are silent in a transient, so the noise figure is an estimate from .noise.

<!-- figures: written by scripts/datasheet.py from a signoff run; do not edit -->
<!-- end of figures -->

## Accuracy

DAC1's full scale is vref times the ratio of Rbias to Rin, and both DACs follow the reference at every moment. The table above gives its error against vref/Rin at each corner (dac1_gain_error) and its change for a 10 K step in temperature during conversion (dac1_drift). The input offset is reported untrimmed: its sigma over 12 mismatch samples at typical is the figure offset_sigma. The res_high_po model of the PDK carries no voltage coefficient and no flicker noise, so neither is in any figure. The input resistors are wide units for that reason.

## Linearity

The table gives the transistor loop on a -6 dBFS sine over 4096 cycles (`make sine`), read through a Hann window over the 80 kHz band, and the loop model on the same record with the same estimator. Both have their devices silent, so these are quantization noise and distortion only.

<!-- linearity -->

The loop model's SNDR against input level, with its noise, over 65,536 cycles (`make sweep`):

![SNDR against input level](sndr_sweep.png)

The values and their run are in `doc/sweep.md`.

## Power

At typical the modulator draws 637 uA (the power figure above). It divides into the first integrator with DAC1 (316 uA), the bias generator (206 uA), the second integrator with DAC2 (80 uA), the quantizer (33 uA) and the clocking cell (3 uA), from the bench of each block at typical in the design notes.

## Wake, sleep and the clock

The wake time runs from enable rising to the first bit after which the supply current stays within 2% of its final value and both integrators' common modes within 10 mV of 0.9 V. The first integrator's common mode is the last condition to hold. With the clock running again 1 us after enable, wake takes longer (wake_late_clock), and it stays inside 2 us.

The sleep table above gives the current for every way of entering sleep that the `sleep` bench runs. The clock may stop at either level before enable falls. An AND gate after the clock gate holds the quantizer's clock low in sleep, so no latch is clocked against its sleep tie.

## Overload

<!-- overload -->

## Decimator

The decimator filters the bitstream with a sinc3 response and decimates it by 128. Every word is strobed for one clock cycle, 0 with no ones, 2^20 at zero input and 2^21 with all ones. Enable is synchronised by two flip-flops, and enable low clears the synchroniser, the wake counter and the valid flag at once, with or without a clock. The count starts at the synchronised edge (the second rising clock edge after enable rises), so the first three words are strobed with valid low, and valid rises with the fourth word, on the 512th rising edge after the synchronised edge (about 25 us). A bit first appears in a word at most 131 cycles after it is decided, and the filter's group delay is 190.5 cycles (9.3 us).

The decimator is placed and routed with the PDK's stock OpenROAD flow on sky130_fd_sc_hd at 20.48 MHz, and timed at the slow and fast Liberty corners with a 5% derate. The slacks and routing violations are the decimator rows of the table above.

## Layout

The first integrator is drawn by `layout/integrator1.py`: 609 um by 140 um. The input pair and the DAC1 sources are common-centroid, and every port and inner net is labelled on one metal2 channel.

![First integrator](integrator1_layout.png)
