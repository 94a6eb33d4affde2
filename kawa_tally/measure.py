"""Fraction of ones, wrong decisions, SNDR, harmonics, wake time and loop-gain margins."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that the measurement can't read."""


def rising_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold upwards, interpolated."""
    above = clock >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        raise MeasureError("the clock never rises")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decided_bits(time, bit, edges, first, count, threshold):
    """Bits decided at rising edges first .. first+count-1, as booleans.

    A bit decided at edge k is retimed on the following falling edge, so it is
    read at edge k+1, half a period after it settled.
    """
    if first < 0 or count < 1:
        raise MeasureError("the window must hold at least one cycle")
    if first + count >= len(edges):
        raise MeasureError(f"the run has {len(edges)} rising edges, the window needs {first + count + 1}")
    if len(bit) != len(time) or not np.all(np.isfinite(bit)):
        raise MeasureError("the bit trace is short or not finite")
    samples = np.interp(edges[first + 1:first + count + 1], time, bit)
    low, high = threshold * 0.4, threshold * 1.6
    if np.any((samples > low) & (samples < high)):
        raise MeasureError("a bit was read between the logic levels")
    return samples > threshold


def ones_fraction(time, bit, edges, first, count, threshold):
    """Fraction of ones among the bits decided at rising edges first .. first+count-1."""
    return float(np.mean(decided_bits(time, bit, edges, first, count, threshold)))


def decisions(time, bit, difference, edges, first, count, threshold):
    """Bits decided at rising edges first .. first+count-1, with the quantizer input at each deciding edge."""
    bits = decided_bits(time, bit, edges, first, count, threshold)
    if len(difference) != len(time) or not np.all(np.isfinite(difference)):
        raise MeasureError("the quantizer input trace is short or not finite")
    return bits, np.interp(edges[first:first + count], time, difference)


def trip_point(bits, sampled):
    """Input at which the decisions change, fitted as the threshold that the fewest decisions disagree with.

    Where a range of thresholds ties, the middle of the range is taken.
    """
    bits = np.asarray(bits, dtype=bool)
    sampled = np.asarray(sampled, dtype=float)
    if len(bits) != len(sampled) or len(bits) == 0 or not np.all(np.isfinite(sampled)):
        raise MeasureError("the decisions and their inputs do not pair up")
    if bits.all() or not bits.any():
        raise MeasureError("every decision went one way, so no trip point can be fitted")
    order = np.argsort(sampled, kind="stable")
    levels, ordered = sampled[order], bits[order]

    # Disagreements with a threshold placed below the first k inputs
    ones_below = np.concatenate(([0], np.cumsum(ordered)))
    zeros_above = np.count_nonzero(~ordered) - np.concatenate(([0], np.cumsum(~ordered)))
    disagreements = ones_below + zeros_above
    best = np.flatnonzero(disagreements == disagreements.min())
    cuts = np.concatenate(([levels[0]], (levels[:-1] + levels[1:]) / 2, [levels[-1]]))
    return float((cuts[best[0]] + cuts[best[-1]]) / 2)


def wrong_decisions(time, bit, difference, edges, first, count, threshold, dead_band, centre=0.0):
    """Number of bits decided at rising edges first .. first+count-1 against the sign of the quantizer input.

    A one decided while the difference lies below centre - dead_band, or a zero
    while it lies above centre + dead_band, counts as wrong. The difference is
    read at the edge that decides the bit.
    """
    if not dead_band >= 0:
        raise MeasureError("the dead band must not be negative")
    if not np.isfinite(centre):
        raise MeasureError("the centre of the dead band is not finite")
    bits, sampled = decisions(time, bit, difference, edges, first, count, threshold)
    sampled = sampled - centre
    wrong = (bits & (sampled < -dead_band)) | (~bits & (sampled > dead_band))
    return int(np.count_nonzero(wrong))


def sndr_db(bits, sample_rate, tone, band, signal_bins=3, dc_bins=None):
    """SNDR of a bitstream (levels +1/-1 or 1/0) through a Hann window, in dB.

    The tone must fall on a bin. Power within signal_bins of the tone is signal,
    the rest of the band noise and distortion, with the lowest dc_bins (DC
    leakage, signal_bins unless given) left out.
    """
    dc_bins = signal_bins if dc_bins is None else dc_bins
    samples = np.asarray(bits, dtype=float)
    length = len(samples)
    if length < 64:
        raise MeasureError("too few samples for an FFT")
    resolution = sample_rate / length
    tone_bin = tone / resolution
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise MeasureError(f"the tone {tone} Hz is not coherent with {length} samples")
    tone_bin = int(round(tone_bin))
    band_bin = int(np.floor(band / resolution))
    if not (tone_bin - signal_bins >= max(dc_bins, 1) and tone_bin <= band_bin - signal_bins):
        raise MeasureError("the tone must lie inside the band")

    # Window and power spectrum
    window = np.hanning(length)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal = spectrum[tone_bin - signal_bins:tone_bin + signal_bins + 1].sum()
    noise = spectrum[dc_bins:band_bin + 1].sum() - signal
    if noise <= 0 or signal <= 0:
        raise MeasureError("no noise or no signal in the band")
    return float(10 * np.log10(signal / noise))


def harmonics_dbc(bits, sample_rate, tone, orders=(2, 3), signal_bins=1):
    """Power of each harmonic of the tone against the tone's, through a Hann window, in dBc.

    Each harmonic is the power within signal_bins of its bin, after folding
    about half the sample rate. A coherent tone through a Hann window fills
    exactly its own bin and the one on each side. Each harmonic must lie clear
    of the tone's bins.
    """
    samples = np.asarray(bits, dtype=float)
    length = len(samples)
    if length < 64:
        raise MeasureError("too few samples for an FFT")
    tone_bin = tone * length / sample_rate
    if abs(tone_bin - round(tone_bin)) > 1e-6:
        raise MeasureError(f"the tone {tone} Hz is not coherent with {length} samples")
    tone_bin = int(round(tone_bin))
    if tone_bin <= signal_bins:
        raise MeasureError("the tone lies in the lowest bins")
    window = np.hanning(length)
    spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    signal = spectrum[tone_bin - signal_bins:tone_bin + signal_bins + 1].sum()
    if signal <= 0:
        raise MeasureError("no signal at the tone")
    figures = []
    for order in orders:
        place = (order * tone_bin) % length
        place = min(place, length - place)
        if abs(place - tone_bin) <= 2 * signal_bins or place <= signal_bins:
            raise MeasureError(f"harmonic {order} falls on the tone's bins or at DC")
        power = spectrum[place - signal_bins:place + signal_bins + 1].sum()
        figures.append(float(10 * np.log10(max(power, 1e-300) / signal)))
    return figures


def cycle_means(time, value, edges):
    """Mean of the value over each clock period between consecutive edges."""
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        points_t = np.concatenate(([start], time[inside], [stop]))
        points_v = np.interp(points_t, time, value)
        means.append(np.trapezoid(points_v, points_t) / (stop - start))
    return np.array(means)


def cycle_peaks(time, value, edges):
    """Largest value within each clock period between consecutive edges."""
    peaks = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time > start) & (time < stop)
        ends = np.interp([start, stop], time, value)
        peaks.append(max(ends.max(), value[inside].max(initial=-np.inf)))
    return np.array(peaks)


def wake_time(time, supply_current, common_modes, edges, enable_time,
              current_tolerance=0.02, level=0.9, level_tolerance=0.01, final_cycles=10,
              held=(), held_threshold=None):
    """Time from enable to the first bit after which the channel stays valid.

    Each period between rising clock edges is valid when its mean supply
    current lies within current_tolerance of the final value (the mean of the
    last final_cycles periods), the mean of every common mode lies within
    level_tolerance of level, and every held trace (an integrator reset) stays
    below held_threshold for the whole period. The bit decided at the edge that
    opens the first period of the lasting valid run is delivered half a period
    later.
    """
    edges = np.asarray(edges)
    edges = edges[edges > enable_time]
    if len(edges) < final_cycles + 2:
        raise MeasureError("too few clock periods after enable")
    current = cycle_means(time, supply_current, edges)
    final = current[-final_cycles:].mean()
    if final == 0:
        raise MeasureError("the final supply current is zero")
    valid = np.abs(current / final - 1) <= current_tolerance
    for mode in common_modes:
        valid &= np.abs(cycle_means(time, mode, edges) - level) <= level_tolerance
    for trace in held:
        if held_threshold is None:
            raise MeasureError("a held trace needs its threshold")
        valid &= cycle_peaks(time, trace, edges) < held_threshold
    if not valid[-1]:
        raise MeasureError("the channel is not valid at the end of the run")
    invalid = np.nonzero(~valid)[0]
    first = invalid[-1] + 1 if len(invalid) else 0
    period = edges[first + 1] - edges[first]
    return float(edges[first] + period / 2 - enable_time)


def sleep_window(time, enable, threshold, length, guard=0.0):
    """Start and end of the last stretch of sleep that lasts length, and whether enable rises after it.

    The window ends guard before the last rising edge of enable when the run
    ends awake, because the edge couples charge into the supply through the
    gates that it drives, and at the end of the run otherwise. Enable must be
    low for all of it.
    """
    awake = np.asarray(enable) >= threshold
    woken = bool(awake[-1])
    stop = rising_edges(time, enable, threshold)[-1] - guard if woken else time[-1]
    start = stop - length
    inside = (time >= start) & (time < stop)
    if start < time[0] or np.any(awake[inside]):
        raise MeasureError("enable is not low for the whole sleep window")
    return start, stop, woken


def peak_deviation(values, level):
    """Largest distance from level over several traces."""
    return float(max(np.max(np.abs(np.asarray(trace) - level)) for trace in values))


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the return ratios of a voltage and a current injection at one break."""
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError("the two injections have different lengths")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Unity-gain frequency and phase margin in degrees, at the last downward unity crossing.

    The phase is unwrapped from the first point, interpolated linearly in
    frequency as ngspice's measure does, and the margin is wrapped into
    -180 to 180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or len(frequency) < 2:
        raise MeasureError("the frequency and loop-gain vectors do not match")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("the loop gain is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency does not rise")
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # Find the last fall through unity
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through unity")
    k = falls[-1]
    unity = frequency[k] + (1 - magnitude[k]) * (frequency[k + 1] - frequency[k]) / (magnitude[k + 1] - magnitude[k])
    margin = 180 + float(np.interp(unity, frequency, phase))

    # Wrap the margin
    margin = (margin + 180) % 360 - 180
    if margin == -180:
        margin = 180.0
    return float(unity), float(margin)
