"""Figures that the benches print after their runs."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure, raw

FIRST_CYCLE = 32
CYCLES = 256
POWERUP_CYCLES = 128
COMMON_MODE = 0.9
FINAL_CYCLES = 10
DEAD_BAND_MISMATCH = 0.055  # five sigma of the quantizer's trip point over 30 mismatch samples (11.0 mV), hysteresis below 0.05 mV
DEAD_BAND = 0.005  # without mismatch the trip point lies within 0.03 mV of zero, and v2 moves below 1 mV before the decision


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


def dead_band(flag):
    """Dead band of the decision check, from the run's mismatch switch (0 or 1 on every point)."""
    flag = np.asarray(flag, dtype=float)
    if np.all(flag == 1):
        return DEAD_BAND_MISMATCH
    if np.all(flag == 0):
        return DEAD_BAND
    raise measure.MeasureError("the mismatch switch is neither 0 nor 1 throughout the run")


def modulator(folder, vdd, cycles=CYCLES):
    """Fraction of ones over the cycles counted from cycle 32, with the decisions against v2, the power and the swing there."""
    nodes = ["v(xmod.v1p)", "v(xmod.v1n)", "v(xmod.v2p)", "v(xmod.v2n)"]
    time, traces = raw.read(folder / "modulator.raw", ["v(clk)", "v(enable)", "v(bit)", "i(vsup)", "v(mismatch)", *nodes])
    enable = measure.rising_edges(time, traces["v(enable)"], vdd / 2)[0]
    edges = measure.rising_edges(time, traces["v(clk)"], vdd / 2)
    edges = edges[edges > enable]
    raw.figure("ones", measure.ones_fraction(time, traces["v(bit)"], edges, FIRST_CYCLE, cycles, vdd / 2))
    difference = traces["v(xmod.v2p)"] - traces["v(xmod.v2n)"]
    raw.figure("wrong_decisions", measure.wrong_decisions(time, traces["v(bit)"], difference, edges,
                                                          FIRST_CYCLE, cycles, vdd / 2,
                                                          dead_band(traces["v(mismatch)"])))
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
