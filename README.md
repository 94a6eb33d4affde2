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
 vref 0.5 V --> bias: OTA + res_high_po V-to-I --> Iref = vref/Rbias, VCM = 0.9 V, mirrored currents, power-down
 clk, enable --> clocking: gated clock, integrator reset for 24 cycles after enable
```

## Results

<!-- results: written by scripts/results.py from the last signoff run; do not edit -->
<!-- end of results -->

## Ports

| Port | Direction | Level |
|---|---|---|
| inp, inn | input | 0.9 V common mode, 0.5 V peak per side at full scale, into 50 kOhm |
| vref | input | 0.5 V, no DC load beyond gate leakage |
| clk | input | 20.48 MHz, 0 to vdd, 50% duty |
| enable | input | high converts, low sleeps with every bias current off |
| bit | output | NRZ bitstream, 1 means the input is positive, updated on the falling clock edge |
| vdd, vss | supply | 1.62 to 1.98 V |

## Set-up

You need the SKY130 PDK (sky130A under `$PDK_ROOT`), ngspice 45, Python 3 with the packages in `requirements.txt`, and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the whole modulator at the typical corner (add `CORNER=slow` for another corner):

    make sim

Run the measurement tests and the whole sign-off:

    make test

`signoff/pending` lists every row of the specification that is not met yet and every part that is not built yet, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level `modulator.sp` |
| benches/ | plain ngspice testbenches, one per figure group |
| kawa_tally/ | the measurements that the benches' post scripts call (fraction of ones, SNDR, wake time) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest cases of the measurements, and the planted faults |
| doc/ | design notes and the design review |
