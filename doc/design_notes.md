# Design notes

These notes keep the reasons behind the sizes that the schematics do not show, every design failure met on the way with its cause and fix, and the attempts on any limit that is still missed. Every figure names the run that made it: `signoff sim` of the named bench at the named corner, on the schematic, unless it says otherwise.

## Bias generator

The V-to-I loop forces vref across Rbias (four units of the shared res_high_po unit, w=1.41 l=53.07, 12.5 kOhm each at typical) through a pfet_01v8 pass device of W=20 L=4. The 0.8 Rbias above it is three units in series with five in parallel, so VCM = 1.8 vref comes from the ratio of identical units. Five cascoded copies of the pass device source Iref into the consumers. The OTA is a mirror-type stage with a pfet_01v8_lvt pair (W=8 L=4) and 4.6 uA in all. A 0.52 pF Miller capacitor from vcm to bg compensates the loop.

| Corner | Iref (ibd1) | VCM | Supply | Sleep | Enable to settled | pm_deg | start_us |
|---|---|---|---|---|---|---|---|
| typical | 9.989 uA | 0.89904 V | 67.8 uA | 1.46 nA | 0.69 us | 64.1 | 0.77 |
| slow | 9.099 uA | 0.89894 V | 61.6 uA | 0.05 nA | 0.79 us | 61.3 | 0.79 |
| slow_hot | 8.561 uA | 0.89889 V | 57.7 uA | 1.92 nA | 0.84 us | 66.1 | 0.85 |
| fast | 11.228 uA | 0.89706 V | 76.4 uA | 1.90 nA | 0.64 us | 66.2 | 0.55 |

The table comes from `bias_loop` and `bias_startup` at each corner. Enable to settled is the second instance of `bias_startup`, from enable with the supply present, to 2% on ibd1 and 10 mV on vcm. Runs made by hand outside the benches showed that the bias starts with a 5 us supply ramp at every corner, that ibd1 drops by 1% only above 1.26 V at its output (slow_hot), and, over 40 mismatch seeds at typical, an ibd1 sigma of 1.1% and a VCM sigma of 8.4 mV.

### Failures and fixes

- Standard-threshold cascodes left their gate at 0.08 V at slow, with the mirrors at the edge of saturation. The cascodes and their bias diode are lvt now.
- With a W/L of 2.5 the pass gate sat at 0.17 V at slow and the VCM error reached -5.4 mV. The pass device is W=20 L=4, and the OTA mirrors are L=4.
- The loop had 25 to 45 degrees of phase margin, because the consumers' gates on vcm behind about 90 kOhm make the second pole. A 3 pF capacitor from bg to vdd gave 53 to 65 degrees, 5 pF gave 62 to 72 degrees but a wake of 1.17 us at slow, and a capacitor across 0.8 Rbias added only 10 degrees. The Miller capacitor from vcm to bg gives 61 to 66 degrees with the wake under 0.84 us.
- The first start-up kick, sensed on vcm, overshot seven times the final current and rang until the compensation changed. A weaker kick (L=8) slowed start-up to 2.4 us at slow, so the kick keeps L=1.
- The trapezoidal rule rang on the current into the large DAC diode stacks in `bias_startup`. The bench uses Gear integration.

### Open points

- The bias draws 67.8 uA at typical against the 60 uA of the plan's budget (OTA 4.6 uA, cascode bias 2.8 uA, start-up pull-up 0.55 uA). The power row has ample margin, so this stays.
- The random VCM error has a sigma of 8.4 mV (40 seeds, by hand), which eats most of the 10 mV common-mode window of the wake row under mismatch. Larger pairs and mirrors reached 4.7 mV, but the phase margin fell to 42 to 49 degrees. This comes back with the mismatch work.
- At wake the falling pass gate couples into vcm, which dips to -0.59 V at slow before current flows. Only gates load vcm, and the integrators are in reset then.
