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
 clk, enable --> clocking: gated clock, integrator reset until 7 clock edges after bias-good
```

## Results

<!-- results: written by scripts/results.py from the last signoff run; do not edit -->
Every figure below comes from the run of `signoff run signoff/kawa_tally.toml` of 2026-12-20 20:10 UTC, which ended in SIGNOFF OPEN. Schematic figures are simulated with junction areas and estimated wire loads. The noise figure is an estimate from .noise. Rows whose parts are not built yet stand in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Model with slow-corner block parameters: SNDR of the bitstream, -6 dBFS 10 kHz sine, 80 kHz band | at least 70 |  | dB |  |  |  | not measured |
| Model with slow-corner block parameters: SNDR, stretch | at least 76 |  | dB |  |  |  | not measured (stretch) |
| Transistors: fraction of ones at half of full scale, 256 cycles after 32 | at least 0.73, at most 0.77 | 0.75 |  | typical input_fraction=0.5 | 0.75 | 0.75 | met on the schematic |
| Transistors: fraction of ones at half of full scale, 256 cycles after 32 | at least 0.73, at most 0.77 | 0.75781 |  | slow input_fraction=0.5 | 0.75 | 0.75781 | met on the schematic |
| Transistors with mismatch: fraction of ones at half of full scale, 256 cycles after 32 | at least 0.73, at most 0.77 | 0.74609 |  | typical input_fraction=0.5 sample 2 | 0.74609 | 0.75391 | met on the schematic |
| Transistors: enable to first valid bit (supply current within 2%, integrator common modes within 10 mV of 0.9 V) | at most 2 | 1.2207 | us | typical | 1.2207 | 1.2207 | met on the schematic |
| Transistors: active power | at most 2.2 | 0.854 | mW | typical input_fraction=0.5 | 0.854 | 0.854 | met on the schematic |
| First integrator, extracted once drawn: phase margin of the differential loop | at least 55 | 78.775 | deg | fast | 78.775 | 81.652 | met on the schematic |
| First integrator, extracted once drawn: phase margin of the CMFB loop | at least 55 | 74.435 | deg | fast | 74.435 | 78.725 | met on the schematic |
| Second integrator: phase margin of the differential loop | at least 55 | 62.204 | deg | slow | 62.204 | 68.514 | met on the schematic |
| Second integrator: phase margin of the CMFB loop | at least 55 | 71.032 | deg | fast | 71.032 | 75.736 | met on the schematic |
| Bias generator: phase margin of the V-to-I loop | at least 55 | 61.299 | deg | slow | 61.299 | 66.161 | met on the schematic |
| Bias generator: start-up from a supply ramp, to reference current within 2% of final | at most 2 | 0.8488 | us | slow_hot | 0.55256 | 0.8488 | met on the schematic |
| Schematic quantizer with wire loads, 10 mV overdrive: rising clock edge to valid decision at the retiming latch | at most 5 | 0.80785 | ns | slow | 0.80785 | 0.80785 | met on the schematic |
| Estimate from .noise: first integrator with DAC1, input-referred, 20 Hz to 80 kHz | at most 60 | 43.666 | uVrms | fast | 41.868 | 43.666 | met on the schematic |
| Transistors with mismatch: untrimmed input offset, sigma | at most 3 | 0.78249 | mV | typical, sigma of 12 samples | 0.78249 | 0.78249 | met on the schematic (stretch) |
| Transistors: fraction of ones at -0.5 of full scale | no limit | 0.25 |  | typical input_fraction=-0.5 | 0.25 | 0.25 | measured on the schematic (stretch) |
| Transistors: fraction of ones at zero input | no limit | 0.5 |  | typical input_fraction=0 | 0.5 | 0.5 | measured on the schematic (stretch) |
| Model with typical block parameters: fraction of ones at -0.5 of full scale | no limit |  |  |  |  |  | not measured (stretch) |
| Model with typical block parameters: fraction of ones at zero input | no limit |  |  |  |  |  | not measured (stretch) |
| Model with typical block parameters: fraction of ones at +0.5 of full scale | no limit |  |  |  |  |  | not measured (stretch) |
| Decimator RTL: self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Decimator RTL: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Decimator routed: worst setup slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Decimator routed: worst hold slack, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Decimator routed: worst setup slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Decimator routed: worst hold slack, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Decimator routed: detailed-routing violations | at most 0 |  |  |  |  |  | not measured |
<!-- end of results -->

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | input | 0.9 V common mode, 0.5 V peak per side at full scale, into 50 kOhm |
| vref | input | 0.5 V, no DC load beyond gate leakage |
| clk | input | 20.48 MHz, 0 to vdd, 50% duty, running within 1 us after enable rises |
| enable | input | high converts, low sleeps with every bias current off, and may already be high while the supply ramps |
| bit | output | NRZ bitstream, 1 means the input is positive, updated on the falling clock edge |
| vdd, vss | supply | 1.62 to 1.98 V |

## Set-up

You need the SKY130 PDK (sky130A under `$PDK_ROOT`), ngspice 45, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole modulator at the typical corner (add `CORNER=slow` for another corner):

    make sim

Run the measurement tests and the whole sign-off, first of `signoff/kawa_tally.toml` (the specification's rows at the locked corners) and then of `signoff/crossed.toml` (each block's shortest benches at corners where process, supply, temperature and passives pull against each other):

    make test

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level `modulator.sp` |
| benches/ | plain ngspice testbenches, one per figure group |
| kawa_tally/ | the measurements that the benches' post scripts call (fraction of ones, decisions against the quantizer input, SNDR, wake time, loop margins) |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| tests/ | pytest cases of the measurements, and the planted faults |
| doc/ | design notes and the design review |
