"""Block benches, fitted parameters and figures of the loop model at one corner."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import measure, model, raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NGSPICE_TIMEOUT = 900
NOISE_BAND = (20.0, 80e3)
FIT_BAND = (10.0, 100e6)
CHECK_BAND = (10.0, 10e6)
FIT_ERROR_DB = 1.0
FIT_ERROR_DEG = 5.0

# Units of the passives as drawn
RIN_UNITS = 4
R2_UNITS = 8
RZ_UNITS = 2
C1_UNITS = 4
C2_UNITS = 2

# Plausible range of each parameter: low, high, unit, scale for the table
RANGES = {
    "r_in": (30e3, 80e3, "kOhm", 1e-3),
    "c1": (6e-12, 14e-12, "pF", 1e12),
    "gm1": (0.1e-3, 10e-3, "mS", 1e3),
    "r_out1": (30e3, 100e6, "kOhm", 1e-3),
    "c_out1": (0.5e-12, 3e-12, "pF", 1e12),
    "c_in1": (1e-15, 8e-12, "pF", 1e12),
    "pole1": (1e-12, 10e-9, "ns", 1e9),
    "slew1": (2e-6, 500e-6, "uA", 1e6),
    "swing1": (0.2, 0.9, "V", 1),
    "r2": (100e3, 250e3, "kOhm", 1e-3),
    "r_z": (25e3, 70e3, "kOhm", 1e-3),
    "c2": (0.5e-12, 1.3e-12, "pF", 1e12),
    "gm2": (10e-6, 2e-3, "mS", 1e3),
    "r_out2": (30e3, 100e6, "kOhm", 1e-3),
    "c_out2": (0.1e-12, 1.5e-12, "pF", 1e12),
    "c_in2": (1e-15, 2e-12, "pF", 1e12),
    "pole2": (1e-12, 10e-9, "ns", 1e9),
    "slew2": (0.5e-6, 100e-6, "uA", 1e6),
    "swing2": (0.2, 0.9, "V", 1),
    "dac1": (8e-6, 12e-6, "uA", 1e6),
    "dac2": (0.35e-6, 0.75e-6, "uA", 1e6),
    "dac_delay": (model.PERIOD / 2, model.PERIOD / 2 + 3e-9, "ns", 1e9),
    "dac_skew": (-0.5e-9, 0.5e-9, "ns", 1e9),
    "decision_delay": (0.05e-9, 5e-9, "ns", 1e9),
    "hysteresis": (0.0, 2e-3, "mV", 1e3),
    "offset": (-5e-3, 5e-3, "mV", 1e3),
    "noise_density": (20e-9, 500e-9, "nV/rtHz", 1e9),
}

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                        r"Timestep too small|no such command|Unable to open input file|^Undefined parameter")
VALUE_LINE = re.compile(r"^value (\w+) (\S+)\s*$")


class BenchError(RuntimeError):
    """A block run that failed or left data that can't be trusted."""


# Decks

def write_deck(name, folder, header, netlist, decks=DECKS):
    """Copy a block deck into the run folder with the corner's models and the cells."""
    template = (decks / f"{name}.sp").read_text().splitlines()
    lines = [template[0], f".include {header}", f".include {netlist}", *template[1:]]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(name, folder, header, netlist, decks=DECKS):
    """Run one deck in ngspice and return its log, failing on any error."""
    deck = write_deck(name, folder, header, netlist, decks)
    print(f"running {name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {NGSPICE_TIMEOUT} s") from error
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {name}.log")
    errors = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"{name}: {errors[0].strip()}")
    return log


def logged_values(log, names):
    """Values that a deck echoed as 'value NAME NUMBER'."""
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable value line: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}")
    for name in names:
        if not np.isfinite(found[name]):
            raise BenchError(f"{name} is not finite")
    return found


# Operating point and passives

OP_NAMES = ["unit_r", "unit_r2", "unit_rz", "lserv1p_i", "lserv1n_i", "lserv2p_i", "lserv2n_i",
            "in_p", "in_n", "vg1_p", "vg1_n", "v1_p", "v1_n", "vg2_p", "vg2_n", "noise_total"]


def passives_and_dacs(values, frequency, unit_caps):
    """Resistors from their units, capacitor units, DAC currents from the servo inductors, noise density."""
    r_in = RIN_UNITS * values["unit_r"]
    r2 = R2_UNITS * values["unit_r2"]
    r_z = RZ_UNITS * values["unit_rz"]

    # Each DAC side is what its servo inductor and its input resistor carry together
    sink1 = (values["in_p"] - values["vg1_p"]) / r_in - values["lserv1p_i"]
    source1 = (values["vg1_n"] - values["in_n"]) / r_in + values["lserv1n_i"]
    sink2 = (values["v1_p"] - values["vg2_p"]) / r2 - values["lserv2p_i"]
    source2 = (values["vg2_n"] - values["v1_n"]) / r2 + values["lserv2n_i"]
    if min(sink1, source1, sink2, source2) <= 0:
        raise BenchError("a DAC current has the wrong sign for a bit held high")

    # Capacitor units from the AC current at every frequency
    units = {}
    for name, current in unit_caps.items():
        capacitance = np.abs(current) / (2 * np.pi * frequency)
        if np.ptp(capacitance) > 0.01 * np.mean(capacitance):
            raise BenchError(f"the {name} unit is not a plain capacitor over the sweep")
        units[name] = float(np.mean(capacitance))

    density = values["noise_total"] / np.sqrt(NOISE_BAND[1] - NOISE_BAND[0])
    return {
        "r_in": r_in, "r2": r2, "r_z": r_z,
        "c1_units": C1_UNITS * units["c1"], "c2_units": C2_UNITS * units["c2"],
        "c_out1": units["cc1"] + units["cs1"], "c_out2_drawn": units["cc2"] + units["cs2"],
        "dac1": (sink1 + source1) / 2, "dac2": (sink2 + source2) / 2,
        "dac1_mismatch": (source1 - sink1) / (sink1 + source1), "dac2_mismatch": (source2 - sink2) / (sink2 + source2),
        "noise_density": density, "noise_uvrms": values["noise_total"] * 1e6,
    }


# Transfer fit

FIT_NAMES = ["gm1", "r_out1", "c_in1", "pole1", "c1", "gm2", "r_out2", "c_out2", "c_in2", "pole2", "c2"]


def fit_transfers(frequency, v1_vin, v2_v1, fixed):
    """Fit both OTAs and the integrating capacitors to the measured transfers.

    The AC transfer can't split integrator1's output capacitance from its virtual-ground
    capacitance, so c_out1 is held at the drawn compensation and sense capacitors.
    """
    use = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if np.count_nonzero(use) < 20:
        raise BenchError("the AC sweep does not cover the fitted band")
    start = {"gm1": 1e-3, "r_out1": 3e5, "c_in1": 0.5e-12, "pole1": 1e-9, "c1": fixed["c1_units"],
             "gm2": 1e-4, "r_out2": 1e6, "c_out2": fixed["c_out2_drawn"], "c_in2": 0.05e-12, "pole2": 1e-9,
             "c2": fixed["c2_units"]}
    low = {"c1": 0.8 * fixed["c1_units"], "c2": 0.8 * fixed["c2_units"], "c_out2": fixed["c_out2_drawn"]}
    high = {"c1": 1.25 * fixed["c1_units"], "c2": 1.25 * fixed["c2_units"], "c_out2": 4 * fixed["c_out2_drawn"]}
    x0 = np.log([start[name] for name in FIT_NAMES])
    lower = np.log([low.get(name, start[name] * 1e-3) for name in FIT_NAMES])
    upper = np.log([high.get(name, start[name] * 1e3) for name in FIT_NAMES])

    def blocks(x):
        return model.Blocks(**fixed_blocks(fixed), **dict(zip(FIT_NAMES, np.exp(x))))

    def residuals(x):
        h1, h2 = model.transfers(blocks(x), frequency[use])
        first, second = np.log(h1 / v1_vin[use]), np.log(h2 / v2_v1[use])
        return np.concatenate([first.real, first.imag, second.real, second.imag])

    solution = least_squares(residuals, x0, bounds=(lower, upper), max_nfev=2000)
    if not solution.success:
        raise BenchError(f"the transfer fit did not converge: {solution.message}")
    fitted = dict(zip(FIT_NAMES, np.exp(solution.x)))

    # Fit error over the band that the loop lives in
    check = (frequency >= CHECK_BAND[0]) & (frequency <= CHECK_BAND[1])
    h1, h2 = model.transfers(blocks(solution.x), frequency[check])
    errors = {}
    for name, fit, measured in (("v1_vin", h1, v1_vin[check]), ("v2_v1", h2, v2_v1[check])):
        ratio = fit / measured
        errors[name] = (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
                        float(np.max(np.abs(np.degrees(np.angle(ratio))))))
    return fitted, errors


def fixed_blocks(fixed):
    """Parameters that the fit leaves alone, with placeholders for the large-signal ones."""
    return {"r_in": fixed["r_in"], "r2": fixed["r2"], "r_z": fixed["r_z"], "c_out1": fixed["c_out1"],
            "dac1": fixed["dac1"], "dac2": fixed["dac2"], "slew1": 1.0, "swing1": 10.0, "slew2": 1.0,
            "swing2": 10.0, "dac_delay": model.PERIOD / 2}


# Large steps

def step_figures(time, traces):
    """Slew rate near the common mode and the output range of each integrator, differential."""
    figures = {}
    windows = {"2": ((100e-9, 400e-9), (400e-9, 700e-9)), "1": ((800e-9, 1100e-9), (1100e-9, 1400e-9))}
    for stage, (first, second) in windows.items():
        difference = traces[f"v(v{stage}p)"] - traces[f"v(v{stage}n)"]
        plateaus = []
        for start, stop in (first, second):
            inside = (time >= start) & (time < stop)
            plateaus.append(float(np.mean(difference[inside][-20:])))
        low, high = plateaus
        if not (low < -0.4 and high > 0.4):
            raise BenchError(f"integrator{stage} did not swing both ways after the steps ({low:.3f}, {high:.3f} V)")

        # Slope of the first step between 10% and 30% of the way to its plateau
        inside = (time >= first[0]) & (time < first[1])
        slope = crossing_slope(time[inside], difference[inside], 0.1 * low, 0.3 * low)
        figures[f"slew_rate{stage}"] = abs(slope)
        figures[f"swing{stage}"] = min(-low, high) / 2
    return figures


def crossing_slope(time, value, first, second):
    """Average slope between the first crossings of two levels."""
    def crossing(level):
        above = value >= level
        index = np.nonzero(above[:-1] != above[1:])[0]
        if len(index) == 0:
            raise BenchError(f"the step never crosses {level:.3f} V")
        k = index[0]
        return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])
    return (second - first) / (crossing(second) - crossing(first))


# Quantizer timing

QUANTIZER_TCLK = 1 / 20.48e6
QUANTIZER_TEDGE = 5e-9
ALTERNATE_EDGES = range(12, 23)
RAMP_START = QUANTIZER_TEDGE + 24 * QUANTIZER_TCLK


def quantizer_figures(time, traces, vdd):
    """DAC edge timing from the sampling edge, decision delay, trip point and hysteresis."""
    edges = measure.rising_edges(time, traces["v(clk)"], vdd / 2)
    if len(edges) < 48:
        raise BenchError(f"the gated clock rose {len(edges)} times, 48 expected")
    # The DAC pairs switch where bit and bit_b cross, whatever either edge does alone
    bit_times, bit_rising = level_crossings(time, traces["v(bit)"] - traces["v(bit_b)"], 0.0)
    decision_times, _ = level_crossings(time, traces["v(xq.srq)"], vdd / 2)

    # Sampling edge to the bit edge half a period later, and to the latch decision
    delays = {(kind, up): [] for kind in ("bit", "decision") for up in (True, False)}
    for edge in edges[list(ALTERNATE_EDGES)]:
        later = bit_times > edge
        if not np.any(later) or not np.any(decision_times > edge):
            raise BenchError("the bit stops toggling while the input alternates")
        up = bool(bit_rising[later][0])
        delays["bit", up].append(bit_times[later][0] - edge)
        delays["decision", up].append(decision_times[decision_times > edge][0] - edge)
    for values in delays.values():
        if len(values) < 3 or np.ptp(values) > 0.02e-9:
            raise BenchError("the quantizer's delays are missing or vary from edge to edge while the input alternates")
    rising, falling = delays["bit", True], delays["bit", False]

    # Take the skew from the retiming edge, because the sampling edges of this run's clock alternate by
    # some tens of picoseconds in their interpolated times, which the mean delay averages out
    retiming = measure.rising_edges(time, vdd - traces["v(clk)"], vdd / 2)
    after_retiming = {True: [], False: []}
    for edge in edges[list(ALTERNATE_EDGES)]:
        fall = retiming[retiming > edge][0]
        later = bit_times > fall
        after_retiming[bool(bit_rising[later][0])].append(bit_times[later][0] - fall)
    decisions = [max(np.mean(delays["decision", True]), np.mean(delays["decision", False]))]

    # Decisions on the ramp, read from the latch a quarter period after each edge
    ramp_edges = edges[(edges > RAMP_START + 2.5 * QUANTIZER_TCLK) & (edges < time[-1] - QUANTIZER_TCLK / 2)]
    decided = np.interp(ramp_edges + QUANTIZER_TCLK / 4, time, traces["v(xq.srq)"]) > vdd / 2
    inputs = np.interp(ramp_edges, time, traces["v(ramp)"])
    top = RAMP_START + 13 * QUANTIZER_TCLK
    trip_up = trip(inputs[ramp_edges < top], decided[ramp_edges < top], True)
    trip_down = trip(inputs[ramp_edges > top + 2 * QUANTIZER_TCLK], decided[ramp_edges > top + 2 * QUANTIZER_TCLK], False)
    return {
        "dac_delay": (np.mean(rising) + np.mean(falling)) / 2,
        "dac_skew": np.mean(after_retiming[True]) - np.mean(after_retiming[False]),
        "decision_delay": float(np.mean(decisions)),
        "hysteresis": max(trip_up - trip_down, 0.0),
        "offset": (trip_up + trip_down) / 2,
        "trip_up": trip_up,
        "trip_down": trip_down,
    }


def level_crossings(time, value, level):
    """Times at which value crosses level, and whether each crossing rises."""
    above = value >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    crossing = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return crossing, above[index + 1]


def trip(inputs, decided, upwards):
    """Input midway between the last decision of one sign and the first of the other."""
    wanted = decided if upwards else ~decided
    flips = np.nonzero(wanted[1:] & ~wanted[:-1])[0]
    if len(flips) != 1:
        raise BenchError(f"the ramp {'up' if upwards else 'down'} flipped the decision {len(flips)} times, once expected")
    k = flips[0]
    return float((inputs[k] + inputs[k + 1]) / 2)


# Whole bench

def blocks_from_runs(folder, vdd):
    """Read every block run in folder and return the model's parameters with the fit errors."""
    log = folder / "blocks_ac.log"
    if not log.is_file():
        raise BenchError(f"{folder}: no log of blocks_ac")
    values = logged_values(log.read_text(), OP_NAMES)
    frequency, ac = raw.read_ac(folder / "model_ac.raw",
                                ["vin", "v1", "v2", "i(c1_unit)", "i(c2_unit)", "i(cc1_unit)", "i(cs1_unit)",
                                 "i(cc2_unit)", "i(cs2_unit)"])
    unit_caps = {name: ac[f"i({name}_unit)"] for name in ("c1", "c2", "cc1", "cs1", "cc2", "cs2")}
    fixed = passives_and_dacs(values, frequency, unit_caps)
    fitted, errors = fit_transfers(frequency, ac["v1"] / ac["vin"], ac["v2"] / ac["v1"], fixed)
    for name, (decibels, degrees) in errors.items():
        if decibels > FIT_ERROR_DB or degrees > FIT_ERROR_DEG:
            raise BenchError(f"the fit misses {name} by {decibels:.2f} dB and {degrees:.1f} deg below 10 MHz")

    time, step = raw.read(folder / "model_step.raw", ["v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)"])
    large = step_figures(time, step)
    time, quantizer = raw.read(folder / "model_quantizer.raw", ["v(clk)", "v(xq.srq)", "v(bit)", "v(bit_b)", "v(ramp)"])
    timing = quantizer_figures(time, quantizer, vdd)

    blocks = model.Blocks(
        r_in=fixed["r_in"], c1=fitted["c1"], gm1=fitted["gm1"], r_out1=fitted["r_out1"], c_out1=fixed["c_out1"],
        c_in1=fitted["c_in1"], pole1=fitted["pole1"], slew1=fixed["c_out1"] * large["slew_rate1"] / 2,
        swing1=large["swing1"],
        r2=fixed["r2"], r_z=fixed["r_z"], c2=fitted["c2"], gm2=fitted["gm2"], r_out2=fitted["r_out2"],
        c_out2=fitted["c_out2"], c_in2=fitted["c_in2"], pole2=fitted["pole2"],
        slew2=fitted["c_out2"] * large["slew_rate2"] / 2, swing2=large["swing2"],
        dac1=fixed["dac1"], dac2=fixed["dac2"], dac_delay=timing["dac_delay"], dac_skew=timing["dac_skew"],
        decision_delay=timing["decision_delay"], hysteresis=timing["hysteresis"], offset=timing["offset"],
        noise_density=fixed["noise_density"])
    check_ranges(blocks)
    blocks.check()
    return blocks, {"errors": errors, "fixed": fixed, "large": large, "timing": timing}


def check_ranges(blocks):
    """Fail on any parameter outside its plausible range."""
    outside = []
    for name, (low, high, unit, scale) in RANGES.items():
        value = getattr(blocks, name)
        if not low <= value <= high:
            outside.append(f"{name} {value * scale:.4g} {unit} (plausible {low * scale:.4g} to {high * scale:.4g})")
    if outside:
        raise BenchError("out of range: " + "; ".join(outside))


def print_table(blocks, details):
    """The fitted parameters, one row each."""
    print("| Parameter | Value | Unit | Plausible range |")
    print("|---|---|---|---|")
    for name, (low, high, unit, scale) in RANGES.items():
        print(f"| {name} | {getattr(blocks, name) * scale:.5g} | {unit} | {low * scale:.4g} to {high * scale:.4g} |")
    fixed = details["fixed"]
    print(f"DAC side mismatch: DAC1 {fixed['dac1_mismatch'] * 100:+.3f}%, DAC2 {fixed['dac2_mismatch'] * 100:+.3f}%")
    print(f"capacitor units: C1 {fixed['c1_units'] * 1e12:.4f} pF, C2 {fixed['c2_units'] * 1e12:.4f} pF as drawn")
    print(f"input noise over the band: {fixed['noise_uvrms']:.2f} uVrms")
    large = details["large"]
    print(f"slew rates, differential: {large['slew_rate1'] / 1e6:.1f} and {large['slew_rate2'] / 1e6:.1f} V/us")
    timing = details["timing"]
    print(f"quantizer trip points: {timing['trip_up'] * 1e3:+.4f} mV up, {timing['trip_down'] * 1e3:+.4f} mV down")
    for name, (decibels, degrees) in details["errors"].items():
        print(f"fit error of {name} up to 10 MHz: {decibels:.3f} dB, {degrees:.2f} deg")
    k2, k1, k0 = blocks.coefficients()
    print(f"loop filter with ideal OTAs: k2 {k2:.3f}, k1 {k1:.3f}, k0 {k0:.3f}")


def figures(blocks, seed=model.SEED):
    """SNDR, fractions of ones and swings of the loop with these blocks."""
    loop = model.Loop(blocks)
    result = {"sndr_db": model.sndr_db(loop, np.random.default_rng(seed))}
    peaks = np.zeros(2)
    for name, fraction in (("ones_m05", -0.5), ("ones_0", 0.0), ("ones_p05", 0.5)):
        ones, peak = model.ones_fraction(loop, fraction, np.random.default_rng(seed))
        result[name] = ones
        peaks = np.maximum(peaks, peak)
    result["v1_peak_v"], result["v2_peak_v"] = peaks
    return result


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff")
    return {name: os.environ[name] for name in names}


def main():
    started = time.time()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(env["SIGNOFF_VDD"])
        print(f"model bench at {env['SIGNOFF_CORNER']}", flush=True)

        # Simulate the blocks
        for name in ("blocks_ac", "blocks_step", "quantizer_timing"):
            run_deck(name, folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
        spice = resource.getrusage(resource.RUSAGE_CHILDREN)

        # Fit and run the loop
        blocks, details = blocks_from_runs(folder, vdd)
        print_table(blocks, details)
        print("running the loop", flush=True)
        result = figures(blocks)
    except (BenchError, model.ModelError, raw.RawError, measure.MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1

    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu time: ngspice {spice.ru_utime + spice.ru_stime:.1f} s, python {own.ru_utime + own.ru_stime:.1f} s, "
          f"wall {time.time() - started:.1f} s")
    for name in ("sndr_db", "ones_m05", "ones_0", "ones_p05", "v1_peak_v", "v2_peak_v"):
        raw.figure(name, result[name])
    return 0


if __name__ == "__main__":
    sys.exit(main())
