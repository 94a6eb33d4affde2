dac1: full scale of the first integrator's DAC1 against vref and Rin
.include integrator1_held.sp

.control
save inp inn vgp vgn vref lservp#branch lservn#branch

* find the input that balances each DAC1 side
* At balance the inductor across C1 carries no current, so the input resistor
* carries exactly the DAC1 current, and its voltage over vref is the full scale.
* The sweep spans 3% either side of a full scale of 1 V, and a balance outside it
* fails the measurement. Each point can need source stepping at the slow corners.
echo "dac1: sweep at the corner temperature"
dc vdm 0.97 1.03 0.01
let sink = (v(inp) - v(vgp)) / v(vref)
let source = (v(vgn) - v(inn)) / v(vref)
meas dc balance_sink when lservp#branch=0
meas dc balance_source when lservn#branch=0
meas dc sink_ratio find sink at=balance_sink
meas dc source_ratio find source at=balance_source
let sink_error = 100 * (sink_ratio - 1)
let source_error = 100 * (source_ratio - 1)
let error = (sink_error + source_error) / 2
let mean_ratio = (sink_ratio + source_ratio) / 2
echo "dac1_sink_error_pct = $&sink_error"
echo "dac1_source_error_pct = $&source_error"
echo "dac1_error_pct = $&error"

* repeat 10 K away, towards the middle of the range
* DAC1 follows its reference, so a temperature step during conversion moves the
* full scale only by what the ratio itself drifts.
let start = $temp
let step = 10
if start > 30
  let step = -10
end
let stepped = start + step
option temp = $&stepped
echo "dac1: sweep at $&stepped C"
dc vdm 0.97 1.03 0.01
let sink = (v(inp) - v(vgp)) / v(vref)
let source = (v(vgn) - v(inn)) / v(vref)
meas dc balance_sink_step when lservp#branch=0
meas dc balance_source_step when lservn#branch=0
meas dc sink_ratio_step find sink at=balance_sink_step
meas dc source_ratio_step find source at=balance_source_step
let drift = 100 * ((sink_ratio_step + source_ratio_step) / 2 - dc1.mean_ratio) * 10 / dc1.step
echo "dac1_drift_pct_10k = $&drift"
.endc
.end
