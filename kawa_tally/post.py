"""Figures that the benches print after their runs."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

FIRST_CYCLE = 32
CYCLES = 256
POWERUP_CYCLES = 64
COMMON_MODE = 0.9
FINAL_CYCLES = 10
DEAD_BAND = 0.005  # v2 moves below 1 mV before the decision, and the hysteresis is below 0.05 mV
TRIP_LIMIT = 0.055  # five sigma of the quantizer's trip point over 30 mismatch samples (11.0 mV)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise raw.RawError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise raw.RawError("SIGNOFF_VDD is not set")
    return float(value)


def decision_check(time, traces, edges, first, count, vdd):
    """Print the decisions against v2 beyond the dead band about the trip point.

    Without mismatch the trip point lies within 0.03 mV of zero, so the band is
    centred on zero. A mismatch sample's trip point is fitted from its own
    decisions, and must lie within five sigma of zero.
    """
    flag = np.asarray(traces["v(mismatch)"], dtype=float)
    difference = traces["v(xmod.v2p)"] - traces["v(xmod.v2n)"]
    if np.all(flag == 0):
        centre = 0.0
    elif np.all(flag == 1):
        bits, sampled = measure.decisions(time, traces["v(bit)"], difference, edges, first, count, vdd / 2)
        centre = measure.trip_point(bits, sampled)
        if abs(centre) > TRIP_LIMIT:
            raise measure.MeasureError(f"the fitted trip point, {centre * 1e3:.1f} mV, is not an offset of the quantizer")
    else:
        raise measure.MeasureError("the mismatch switch is neither 0 nor 1 throughout the run")
    raw.figure("trip_point_mv", centre * 1e3)
    raw.figure("wrong_decisions", measure.wrong_decisions(time, traces["v(bit)"], difference, edges,
                                                          first, count, vdd / 2, DEAD_BAND, centre))


def modulator(folder, vdd, cycles=CYCLES):
    """Fraction of ones over the cycles counted from cycle 32, with the decisions against v2, the power and the swing there."""
    nodes = ["v(xmod.v1p)", "v(xmod.v1n)", "v(xmod.v2p)", "v(xmod.v2n)"]
    time, traces = raw.read(folder / "modulator.raw", ["v(clk)", "v(enable)", "v(bit)", "i(vsup)", "v(mismatch)", *nodes])
    enable = measure.rising_edges(time, traces["v(enable)"], vdd / 2)[0]
    edges = measure.rising_edges(time, traces["v(clk)"], vdd / 2)
    edges = edges[edges > enable]
    raw.figure("ones", measure.ones_fraction(time, traces["v(bit)"], edges, FIRST_CYCLE, cycles, vdd / 2))
    decision_check(time, traces, edges, FIRST_CYCLE, cycles, vdd)
    window = edges[FIRST_CYCLE:FIRST_CYCLE + cycles + 1]
    current = measure.cycle_means(time, -traces["i(vsup)"], window).mean()
    raw.figure("power_mw", current * vdd * 1e3)

    # Swing and common modes over the same window
    inside = (time >= edges[FIRST_CYCLE]) & (time <= edges[FIRST_CYCLE + cycles])
    for node in nodes:
        side = node[7:-1]
        raw.figure(f"{side}_peak_v", measure.peak_deviation([traces[node][inside]], COMMON_MODE))
    for stage in ("v1", "v2"):
        sides = [traces[f"v(xmod.{stage}{side})"][inside] for side in ("p", "n")]
        raw.figure(f"{stage}_peak_v", measure.peak_deviation(sides, COMMON_MODE))
        raw.figure(f"{stage}_cm_v", float(np.mean((sides[0] + sides[1]) / 2)))


SINE_FIRST = 68
SINE_CYCLES = 4096
SINE_BIN = 3
BAND = 80e3


def sine(folder, vdd):
    """SNDR and harmonics of the bitstream over 4096 cycles from cycle 68, with the decisions against v2."""
    time, traces = raw.read(folder / "sine.raw", ["v(clk)", "v(enable)", "v(bit)", "v(mismatch)", "v(xmod.v2p)", "v(xmod.v2n)"])
    enable = measure.rising_edges(time, traces["v(enable)"], vdd / 2)[0]
    edges = measure.rising_edges(time, traces["v(clk)"], vdd / 2)
    edges = edges[edges > enable]
    bits = measure.decided_bits(time, traces["v(bit)"], edges, SINE_FIRST, SINE_CYCLES, vdd / 2)
    rate = 1 / np.median(np.diff(edges))
    tone = SINE_BIN * rate / SINE_CYCLES
    raw.figure("sndr_db", measure.sndr_db(bits, rate, tone, BAND, signal_bins=1, dc_bins=2))
    second, third = measure.harmonics_dbc(bits, rate, tone)
    raw.figure("h2_dbc", second)
    raw.figure("h3_dbc", third)
    raw.figure("ones", float(np.mean(bits)))
    decision_check(time, traces, edges, SINE_FIRST, SINE_CYCLES, vdd)


TRANSITION_WINDOW = (44, 116)  # rising edges of the fit: bits change every cycle up to edge 76, then every second cycle


def transition_fit(v1, bits):
    """Least-squares fit of the first integrator's change over each cycle, sampled in the middle of each bit.

    The change from edge k to k+1 is a + b v1[k] + full (s[k] + s[k+1]) / 2 + skew (s[k+1] - s[k]) / 2
    + error |s[k+1] - s[k]| / 2, with s = +1 or -1. a is the offset, b the leak of finite gain, full the
    change over a cycle of full-scale charge, skew the delay of every transition and error the charge
    left by each transition whatever its direction. Returns full and error.
    """
    v1 = np.asarray(v1, dtype=float)
    signs = np.where(np.asarray(bits, dtype=bool), 1.0, -1.0)
    if len(v1) != len(signs) or len(v1) < 16 or not np.all(np.isfinite(v1)):
        raise measure.MeasureError("the integrator samples and the bits do not pair up")
    now, after = signs[:-1], signs[1:]
    columns = np.array([np.ones_like(now), v1[:-1], (now + after) / 2, (after - now) / 2, np.abs(after - now) / 2]).T
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise measure.MeasureError("the bits do not change both often and seldom, so the fit is not determined")
    fit, *_ = np.linalg.lstsq(columns, np.diff(v1), rcond=None)
    return fit[2], fit[4]


def transitions(folder, vdd):
    """DAC1 charge error per bit transition, against the charge of one full-scale cycle."""
    time, traces = raw.read(folder / "transitions.raw", ["v(clk_in)", "v(qclk)", "v(reset)", "v(bit)", "v(bit_b)", "v(v1p)", "v(v1n)"])
    edges = measure.rising_edges(time, traces["v(clk_in)"], vdd / 2)
    released = measure.rising_edges(time, vdd - traces["v(reset)"], vdd / 2)[-1]
    first, last = TRANSITION_WINDOW
    if len(edges) <= last or released > edges[first - 10]:
        raise measure.MeasureError("the integrators leave reset too late, or the run is short")
    window = edges[first:last + 1]
    bits = np.interp(window, time, traces["v(bit)"])
    if np.any((bits > 0.2 * vdd) & (bits < 0.8 * vdd)):
        raise measure.MeasureError("a bit was read between the logic levels")
    full, error = transition_fit(np.interp(window, time, traces["v(v1p)"] - traces["v(v1n)"]), bits > vdd / 2)
    if not abs(full) > 0.01:
        raise measure.MeasureError("the first integrator does not follow the bits")
    raw.figure("full_scale_mv", abs(full) * 1e3)
    raw.figure("transition_error_ppm", error / full * 1e6)

    # Crossing of bit and bit_b after each falling edge of the quantizer clock
    falling = measure.rising_edges(time, vdd - traces["v(qclk)"], vdd / 2)
    difference = traces["v(bit)"] - traces["v(bit_b)"]
    crossings = {True: measure.rising_edges(time, difference, 0), False: measure.rising_edges(time, -difference, 0)}
    delays = {True: [], False: []}
    for edge in falling[(falling > edges[first]) & (falling < edges[last - 1])]:
        for rising, times in crossings.items():
            after = times[(times > edge) & (times < edge + 0.4 / 20.48e6)]
            delays[rising].extend(after[:1] - edge)
    if not delays[True] or not delays[False]:
        raise measure.MeasureError("bit did not switch both ways after the falling edges")
    raw.figure("crossing_rise_ps", np.mean(delays[True]) * 1e12)
    raw.figure("crossing_fall_ps", np.mean(delays[False]) * 1e12)
    raw.figure("crossing_difference_ps", (np.mean(delays[True]) - np.mean(delays[False])) * 1e12)


OVERLOAD_END = 96  # first rising edge after the overload ends
SWING = 0.25


def overload(folder, vdd):
    """Swings and bits under 1.1 of full scale, and the cycles to recover at half of full scale."""
    nodes = ["v(xmod.v1p)", "v(xmod.v1n)", "v(xmod.v2p)", "v(xmod.v2n)"]
    time, traces = raw.read(folder / "overload.raw", ["v(clk)", "v(enable)", "v(bit)", *nodes])
    enable = measure.rising_edges(time, traces["v(enable)"], vdd / 2)[0]
    edges = measure.rising_edges(time, traces["v(clk)"], vdd / 2)
    edges = edges[edges > enable]
    cycles = len(edges) - 2
    bits = measure.decided_bits(time, traces["v(bit)"], edges, 0, cycles, vdd / 2)
    peaks = {}
    for stage in ("v1", "v2"):
        deviation = np.maximum(np.abs(traces[f"v(xmod.{stage}p)"] - COMMON_MODE), np.abs(traces[f"v(xmod.{stage}n)"] - COMMON_MODE))
        peaks[stage] = measure.cycle_peaks(time, deviation, edges[:cycles + 1])
    inside = slice(FIRST_CYCLE, OVERLOAD_END)
    raw.figure("overload_ones", float(np.mean(bits[inside])))
    raw.figure("v1_overload_peak_v", float(peaks["v1"][inside].max()))
    raw.figure("v2_overload_peak_v", float(peaks["v2"][inside].max()))

    # Recovery: every later swing within the limit, and the next 64 bits at half scale
    within = (peaks["v1"] <= SWING) & (peaks["v2"] <= SWING)
    for k in range(OVERLOAD_END, cycles - 64):
        if within[k:].all() and abs(np.mean(bits[k:k + 64]) - 0.75) <= 0.02:
            break
    else:
        raise measure.MeasureError("the modulator does not recover within the run")
    raw.figure("recovery_cycles", k - OVERLOAD_END)
    raw.figure("recovery_us", (edges[k] - edges[OVERLOAD_END]) * 1e6)
    raw.figure("ones_after", float(np.mean(bits[k:cycles])))


def powerup(folder, vdd):
    """The modulator's figures over cycles 32 to 159 after a supply ramp."""
    modulator(folder, vdd, POWERUP_CYCLES)


WAKE_TRACES = ["v(clk)", "v(enable)", "v(xmod.reset)", "i(vsup)",
               "v(xmod.v1p)", "v(xmod.v1n)", "v(xmod.v2p)", "v(xmod.v2n)"]
SLEEP_WINDOW = 0.5e-6
SLEEP_GUARD = 10e-9


def wake_from(time, traces, enable, vdd):
    """Print the time from the enable edge at enable to the first valid bit."""
    edges = measure.rising_edges(time, traces["v(clk)"], vdd / 2)
    modes = [(traces[f"v(xmod.{stage}p)"] + traces[f"v(xmod.{stage}n)"]) / 2 for stage in ("v1", "v2")]
    # A bit decided while the integrators are still in reset is not valid either
    seconds = measure.wake_time(time, -traces["i(vsup)"], modes, edges, enable, final_cycles=FINAL_CYCLES,
                                held=[traces["v(xmod.reset)"]], held_threshold=vdd / 2)
    raw.figure("wake_us", seconds * 1e6)
    return edges, modes


def wake(folder, vdd):
    """Enable to the first valid bit."""
    time, traces = raw.read(folder / "wake.raw", WAKE_TRACES)
    current = -traces["i(vsup)"]
    enable = measure.rising_edges(time, traces["v(enable)"], vdd / 2)[0]
    edges, modes = wake_from(time, traces, enable, vdd)
    asleep = edges[edges < enable]
    if len(asleep) < 2:
        raise measure.MeasureError("no whole clock period before enable")
    raw.figure("sleep_ua", float(measure.cycle_means(time, current, asleep).mean() * 1e6))
    last = edges[-FINAL_CYCLES - 1:]
    raw.figure("final_supply_ua", float(measure.cycle_means(time, current, last).mean() * 1e6))
    for stage, mode in zip(("v1", "v2"), modes):
        raw.figure(f"{stage}_cm_final_v", float(measure.cycle_means(time, mode, last).mean()))


def sleep(folder, vdd):
    """Supply current over the last half microsecond of sleep, and the wake after it when enable rises again."""
    time, traces = raw.read(folder / "sleep.raw", WAKE_TRACES)
    start, stop, woken = measure.sleep_window(time, traces["v(enable)"], vdd / 2, SLEEP_WINDOW, SLEEP_GUARD)
    raw.figure("sleep_ua", float(measure.cycle_means(time, -traces["i(vsup)"], [start, stop])[0] * 1e6))
    if woken:
        wake_from(time, traces, measure.rising_edges(time, traces["v(enable)"], vdd / 2)[-1], vdd)


def margins(folder, bench, suffixes):
    """Unity-gain frequency and phase margin of each loop from its two injections."""
    names = [f"{kind}{suffix}" for suffix in suffixes for kind in ("tv", "ti")]
    frequency, traces = raw.read_ac(folder / f"{bench}.raw", names)
    gains = []
    for suffix in suffixes:
        gain = measure.middlebrook(traces[f"tv{suffix}"], traces[f"ti{suffix}"])
        unity, margin = measure.phase_margin(frequency, gain)
        raw.figure(f"ugf{suffix}_hz", unity)
        raw.figure(f"pm{suffix}_deg", margin)
        gains.append(gain)
    return gains


def integrator_loops(bench):
    return lambda folder, vdd: margins(folder, bench, ["_diff", "_cm"])


def bias_loop(folder, vdd):
    gain, = margins(folder, "bias_loop", [""])
    raw.figure("loop_gain_db", float(20 * np.log10(abs(gain[0]))))


BENCHES = {
    "modulator": modulator,
    "powerup": powerup,
    "wake": wake,
    "sleep": sleep,
    "sine": sine,
    "transitions": transitions,
    "overload": overload,
    "integrator1_loops": integrator_loops("integrator1_loops"),
    "integrator2_loops": integrator_loops("integrator2_loops"),
    "bias_loop": bias_loop,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kawa_tally.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        folder = run_folder()
        print(f"measuring {argv[0]} in {folder}", flush=True)
        BENCHES[argv[0]](folder, supply())
    except (raw.RawError, measure.MeasureError) as error:
        print(f"error: {error}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
