noise: input-referred noise of the first integrator with DAC1, 20 Hz to 80 kHz
.include integrator1_held.sp

* keep the sparse solver, KLU gives wrong .noise results
.options sparse

.control
echo "solving the operating point"
op

* integrate the input-referred noise over the band
echo "noise analysis, 20 Hz to 80 kHz"
noise v(v1p, v1n) vdm dec 50 20 80k
setplot noise2
let total = inoise_total * 1e6
echo "noise_uvrms = $&total"

.endc
.end
