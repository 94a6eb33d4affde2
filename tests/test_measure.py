"""Known-answer tests of the bench measurements."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kawa_tally import measure, raw

CASES = Path(__file__).parent / "cases"
PERIOD = 50e-9


def run_case(folder, name):
    """Run a case in ngspice and return its raw file."""
    shutil.copy(CASES / f"{name}.sp", folder)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"{name}.raw"


@pytest.fixture(scope="module")
def bitstream(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("bitstream"), "bitstream")


@pytest.fixture(scope="module")
def loop(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("loop"), "loop")


def clock_and_bits(pattern, cycles):
    """A clock with rising edges at (k + 1/2) T and bits retimed on the falling edges."""
    time = np.arange(0, (cycles + 1) * PERIOD, PERIOD / 100)
    phase = (time / PERIOD) % 1
    clock = np.where((phase >= 0.5), 1.8, 0.0)
    # the bit decided at rising edge k appears at the falling edge (k + 1) T
    decided = np.floor(time / PERIOD - 1).astype(int)
    bits = np.array([pattern[k % len(pattern)] if k >= 0 else 0 for k in decided]) * 1.8
    return time, clock, bits


# Fraction of ones

def test_ones_from_ngspice_raw(bitstream):
    time, traces = raw.read(bitstream, ["v(clk)", "v(bit)"])
    edges = measure.rising_edges(time, traces["v(clk)"], 0.9)
    assert measure.ones_fraction(time, traces["v(bit)"], edges, 32, 256, 0.9) == pytest.approx(0.75)


def test_ones_window_starts_at_the_right_edge(bitstream):
    time, traces = raw.read(bitstream, ["v(clk)", "v(bit)"])
    edges = measure.rising_edges(time, traces["v(clk)"], 0.9)
    # decisions 32 33 34 are 1 1 0, decisions 35 36 37 are 1 1 1
    assert measure.ones_fraction(time, traces["v(bit)"], edges, 32, 3, 0.9) == pytest.approx(2 / 3)
    assert measure.ones_fraction(time, traces["v(bit)"], edges, 35, 3, 0.9) == pytest.approx(1.0)


def test_ones_synthetic_quarter():
    time, clock, bits = clock_and_bits([1, 0, 0, 0], 300)
    edges = measure.rising_edges(time, clock, 0.9)
    assert measure.ones_fraction(time, bits, edges, 32, 256, 0.9) == pytest.approx(0.25)


def test_ones_rejects_a_read_on_the_falling_edge():
    time, clock, bits = clock_and_bits([1, 0], 100)
    falling = measure.rising_edges(time, 1.8 - clock, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.ones_fraction(time, bits, falling, 10, 20, 0.9)


def test_ones_rejects_a_short_run():
    time, clock, bits = clock_and_bits([1, 0], 100)
    edges = measure.rising_edges(time, clock, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.ones_fraction(time, bits, edges, 32, 256, 0.9)


def test_no_clock_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(time, np.zeros_like(time), 0.9)


# Wrong decisions

def quantizer_input(pattern, cycles, level=0.05):
    """A difference whose sign follows the pattern around each rising edge."""
    time, clock, bits = clock_and_bits(pattern, cycles)
    index = np.floor(time / PERIOD).astype(int)
    difference = np.array([level if pattern[k % len(pattern)] else -level for k in index])
    return time, clock, bits, difference


def wrong(time, clock, bits, difference, dead_band=0.005):
    edges = measure.rising_edges(time, clock, 0.9)
    return measure.wrong_decisions(time, bits, difference, edges, 32, 256, 0.9, dead_band)


def at_edge(time, k):
    return (time >= k * PERIOD) & (time < (k + 1) * PERIOD)


def test_right_decisions_count_zero():
    assert wrong(*quantizer_input([1, 1, 0, 1, 0, 0, 0], 300)) == 0


def test_planted_wrong_bit_is_counted():
    time, clock, bits, difference = quantizer_input([1, 0, 0, 0], 300)
    # edge 101 decides a zero, so a positive input there makes it wrong
    difference[at_edge(time, 101)] = 0.2
    assert wrong(time, clock, bits, difference) == 1


def test_swapped_input_makes_every_decision_wrong():
    time, clock, bits, difference = quantizer_input([1, 1, 0, 1, 0], 300)
    assert wrong(time, clock, bits, -difference) == 256


def test_wrong_ones_and_wrong_zeros_in_both_orders():
    for first, second in ((60, 61), (61, 60)):
        time, clock, bits, difference = quantizer_input([1, 0], 300)
        # edge 60 decides a one and edge 61 a zero
        difference[at_edge(time, first)] *= -1
        assert wrong(time, clock, bits, difference) == 1
        difference[at_edge(time, second)] *= -1
        assert wrong(time, clock, bits, difference) == 2


def test_wrong_bit_inside_the_dead_band_is_not_counted():
    time, clock, bits, difference = quantizer_input([1, 0, 0, 0], 300)
    # edge 100 decides a one against -3 mV
    difference[at_edge(time, 100)] = -0.003
    assert wrong(time, clock, bits, difference, dead_band=0.005) == 0
    assert wrong(time, clock, bits, difference, dead_band=0.002) == 1


def test_wrong_decisions_window_edges():
    time, clock, bits, difference = quantizer_input([1], 300)
    for k in (31, 32, 287, 288):
        difference[at_edge(time, k)] = -0.1
    # edges 32 and 287 are inside the window, 31 and 288 outside
    assert wrong(time, clock, bits, difference) == 2


def test_wrong_decisions_reject_garbled_traces():
    time, clock, bits, difference = quantizer_input([1, 0], 300)
    broken = difference.copy()
    broken[at_edge(time, 100)] = np.nan
    with pytest.raises(measure.MeasureError):
        wrong(time, clock, bits, broken)
    with pytest.raises(measure.MeasureError):
        wrong(time, clock, bits, difference[:len(time) // 2])
    with pytest.raises(measure.MeasureError):
        wrong(time, clock, bits[:len(time) // 2], difference)
    with pytest.raises(measure.MeasureError):
        wrong(time, clock, np.where(at_edge(time, 150), 0.9, bits), difference)
    with pytest.raises(measure.MeasureError):
        wrong(time, clock, bits, difference, dead_band=-0.001)


def test_wrong_decisions_reject_a_short_run():
    time, clock, bits, difference = quantizer_input([1, 0], 200)
    with pytest.raises(measure.MeasureError):
        wrong(time, clock, bits, difference)


# SNDR

def tones(amplitude, spur, spur_bin=77, length=8192, tone_bin=13):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / length) + spur * np.sin(2 * np.pi * spur_bin * n / length)


def distorted(second, third, length=4096, tone_bin=5):
    phase = 2 * np.pi * tone_bin * np.arange(length) / length
    return 0.5 * np.sin(phase) + 0.5 * second * np.cos(2 * phase) + 0.5 * third * np.sin(3 * phase)


def test_harmonics_of_a_distorted_tone():
    second, third = measure.harmonics_dbc(distorted(0.01, 0.001), 4096.0, 5)
    assert second == pytest.approx(-40.0, abs=0.05)
    assert third == pytest.approx(-60.0, abs=0.05)


def test_harmonics_follow_their_amplitudes_in_both_orders():
    second, third = measure.harmonics_dbc(distorted(0.001, 0.02), 4096.0, 5)
    assert second == pytest.approx(-60.0, abs=0.05)
    assert third == pytest.approx(-33.98, abs=0.05)


def test_harmonics_reject_an_incoherent_tone_or_one_too_low():
    with pytest.raises(measure.MeasureError):
        measure.harmonics_dbc(distorted(0.01, 0.001), 4096.0, 5.5)
    with pytest.raises(measure.MeasureError):
        measure.harmonics_dbc(distorted(0.01, 0.001, tone_bin=2), 4096.0, 2)
    with pytest.raises(measure.MeasureError):
        measure.harmonics_dbc(distorted(0.01, 0.001)[:40], 40.0, 5)


def test_sndr_of_two_tones():
    rate = 8192.0
    assert measure.sndr_db(tones(0.5, 0.005), rate, 13, 100) == pytest.approx(40.0, abs=0.05)


def test_sndr_doubles_with_amplitude():
    rate = 8192.0
    low = measure.sndr_db(tones(0.25, 0.005), rate, 13, 100)
    high = measure.sndr_db(tones(0.5, 0.005), rate, 13, 100)
    assert high - low == pytest.approx(6.02, abs=0.05)


def test_sndr_ignores_noise_out_of_band():
    rate = 8192.0
    signal = tones(0.5, 0.005) + 0.3 * np.sin(2 * np.pi * 900 * np.arange(8192) / 8192)
    assert measure.sndr_db(signal, rate, 13, 100) == pytest.approx(40.0, abs=0.05)


def test_sndr_counts_spur_in_band():
    rate = 8192.0
    wide = measure.sndr_db(tones(0.5, 0.005, spur_bin=150), rate, 13, 200)
    narrow = measure.sndr_db(tones(0.5, 0.005, spur_bin=150) + 0.005 * np.sin(2 * np.pi * 40 * np.arange(8192) / 8192), rate, 13, 100)
    assert wide == pytest.approx(40.0, abs=0.05)
    assert narrow == pytest.approx(40.0, abs=0.05)


def test_sndr_rejects_incoherent_tone():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(tones(0.5, 0.005), 8192.0, 13.5, 100)


# Wake time

def wake_case(current_settles, first_settles, second_settles, cycles=100, enable=2):
    """Waveforms that settle at the given clock periods after enable."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, PERIOD / 50)
    edges = (np.arange(cycles) + 0.5) * PERIOD
    period_index = np.floor(time / PERIOD - 0.5).astype(int)
    current = np.where(period_index < current_settles + enable, 400e-6 * 1.05, 400e-6)
    first = np.where(period_index < first_settles + enable, 0.92, 0.9)
    second = np.where(period_index < second_settles + enable, 0.88, 0.9)
    return time, current, [first, second], edges, enable * PERIOD


def expected(settles, enable=2):
    return (settles + enable + 0.5 + 0.5) * PERIOD - enable * PERIOD


def test_wake_follows_the_last_signal_to_settle():
    time, current, modes, edges, enable = wake_case(10, 30, 20)
    assert measure.wake_time(time, current, modes, edges, enable) == pytest.approx(expected(30), rel=1e-6)


def test_wake_worst_in_both_orders():
    time, current, modes, edges, enable = wake_case(10, 20, 30)
    assert measure.wake_time(time, current, modes, edges, enable) == pytest.approx(expected(30), rel=1e-6)
    assert measure.wake_time(time, current, modes[::-1], edges, enable) == pytest.approx(expected(30), rel=1e-6)


def test_wake_current_can_decide():
    time, current, modes, edges, enable = wake_case(40, 20, 30)
    assert measure.wake_time(time, current, modes, edges, enable) == pytest.approx(expected(40), rel=1e-6)


def test_wake_current_below_final_counts_too():
    time, current, modes, edges, enable = wake_case(40, 20, 30)
    low = np.where(current > 400e-6, 400e-6 * 0.95, 400e-6)
    assert measure.wake_time(time, low, modes, edges, enable) == pytest.approx(expected(40), rel=1e-6)


def test_wake_within_tolerance_is_valid():
    time, current, modes, edges, enable = wake_case(40, 20, 30)
    near = np.where(current > 400e-6, 400e-6 * 1.01, 400e-6)
    assert measure.wake_time(time, near, modes, edges, enable) == pytest.approx(expected(30), rel=1e-6)


def test_wake_common_mode_offset_fails_either_sign():
    time, current, modes, edges, enable = wake_case(10, 20, 30)
    for shift in (0.015, -0.015):
        with pytest.raises(measure.MeasureError):
            measure.wake_time(time, current, [modes[0] + shift, modes[1]], edges, enable)


def test_wake_waits_for_reset_release():
    time, current, modes, edges, enable = wake_case(10, 20, 30)
    # reset falls 3 ns after the edge that releases it, so that period is still lost
    reset = np.where(time < (24 + 2 + 0.5) * PERIOD + 3e-9, 1.8, 0.0)
    late = np.where(time < (40 + 2 + 0.5) * PERIOD + 3e-9, 1.8, 0.0)
    assert measure.wake_time(time, current, modes, edges, enable, held=[reset], held_threshold=0.9) == pytest.approx(expected(30), rel=1e-6)
    assert measure.wake_time(time, current, modes, edges, enable, held=[late], held_threshold=0.9) == pytest.approx(expected(41), rel=1e-6)
    assert measure.wake_time(time, current, modes, edges, enable, held=[late, reset], held_threshold=0.9) == pytest.approx(expected(41), rel=1e-6)
    assert measure.wake_time(time, current, modes, edges, enable, held=[reset, late], held_threshold=0.9) == pytest.approx(expected(41), rel=1e-6)


def test_wake_counts_a_reset_glitch_inside_a_period():
    time, current, modes, edges, enable = wake_case(10, 20, 30)
    glitch = np.where((time > 50.6 * PERIOD) & (time < 50.7 * PERIOD), 1.8, 0.0)
    assert measure.wake_time(time, current, modes, edges, enable, held=[glitch], held_threshold=0.9) == pytest.approx(expected(49), rel=1e-6)


def test_wake_held_trace_needs_threshold():
    time, current, modes, edges, enable = wake_case(10, 20, 30)
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, current, modes, edges, enable, held=[modes[0]])


def test_peak_deviation_worst_in_both_orders():
    one, two = np.array([0.9, 1.05, 0.85]), np.array([0.9, 0.7, 0.95])
    assert measure.peak_deviation([one, two], 0.9) == pytest.approx(0.2)
    assert measure.peak_deviation([two, one], 0.9) == pytest.approx(0.2)


# Sleep window

def sleep_case(edges, length=10e-6, step=1e-9):
    """Enable high between each pair of edges, with 400 uA awake from 10 ns after each rise and 1 uA asleep."""
    time = np.arange(0, length, step)
    enable = np.zeros_like(time)
    current = np.full_like(time, 1e-6)
    for rise, fall in edges:
        enable[(time >= rise) & (time < fall)] = 1.8
        current[(time >= rise + 10e-9) & (time < fall)] = 400e-6
    return time, enable, current


def sleep_mean(time, current, start, stop):
    return measure.cycle_means(time, current, [start, stop])[0]


def test_sleep_window_at_the_end_of_the_run():
    time, enable, current = sleep_case([(1e-6, 3e-6)])
    start, stop, woken = measure.sleep_window(time, enable, 0.9, 0.5e-6)
    assert not woken
    assert stop == pytest.approx(time[-1])
    assert start == pytest.approx(time[-1] - 0.5e-6)
    assert sleep_mean(time, current, start, stop) == pytest.approx(1e-6)


def test_sleep_window_before_a_second_wake():
    time, enable, current = sleep_case([(1e-6, 3e-6), (6e-6, 20e-6)])
    start, stop, woken = measure.sleep_window(time, enable, 0.9, 0.5e-6, 10e-9)
    assert woken
    assert stop == pytest.approx(5.99e-6, abs=2e-9)
    assert start == pytest.approx(5.49e-6, abs=2e-9)
    assert sleep_mean(time, current, start, stop) == pytest.approx(1e-6)


def test_sleep_window_guard_keeps_the_edge_out():
    time, enable, current = sleep_case([(1e-6, 3e-6), (6e-6, 20e-6)])
    current[(time > 5.995e-6) & (time < 6e-6)] = -200e-6
    start, stop, _ = measure.sleep_window(time, enable, 0.9, 0.5e-6, 10e-9)
    assert sleep_mean(time, current, start, stop) == pytest.approx(1e-6)
    start, stop, _ = measure.sleep_window(time, enable, 0.9, 0.5e-6)
    assert sleep_mean(time, current, start, stop) < 0


def test_sleep_window_rejects_enable_high_inside():
    time, enable, _ = sleep_case([(1e-6, 9.8e-6)])
    with pytest.raises(measure.MeasureError):
        measure.sleep_window(time, enable, 0.9, 0.5e-6)


def test_sleep_window_rejects_a_run_shorter_than_the_window():
    time, enable, _ = sleep_case([], length=0.4e-6)
    with pytest.raises(measure.MeasureError):
        measure.sleep_window(time, enable, 0.9, 0.5e-6)


def test_sleep_window_rejects_a_wake_too_soon_after_the_fall():
    time, enable, _ = sleep_case([(1e-6, 3e-6), (3.2e-6, 20e-6)])
    with pytest.raises(measure.MeasureError):
        measure.sleep_window(time, enable, 0.9, 0.5e-6)


# Loop gain

def two_pole_loop(frequency, margin, unity=10e6):
    """An integrator with a second pole, scaled to cross unity at the given frequency and margin."""
    pole = unity / np.tan(np.radians(90 - margin))
    s = 1j * frequency / unity
    return np.sqrt(1 + (unity / pole) ** 2) / (s * (1 + 1j * frequency / pole))


def injections(loop, ratio):
    """Return ratios that a voltage and a current injection read where source over load impedance is ratio."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


FREQUENCY = np.logspace(0, 10, 201)


def test_margin_of_a_known_loop():
    for margin in (45.0, 60.0, 75.0):
        unity, found = measure.phase_margin(FREQUENCY, two_pole_loop(FREQUENCY, margin))
        assert unity == pytest.approx(10e6, rel=0.01)
        assert found == pytest.approx(margin, abs=0.2)


def test_middlebrook_recovers_the_loop_at_any_impedance_ratio():
    loop = two_pole_loop(FREQUENCY, 60.0)
    for ratio in (0.1, 1.0, 30.0):
        combined = measure.middlebrook(*injections(loop, ratio))
        assert np.allclose(combined, loop, rtol=1e-9)
        assert measure.phase_margin(FREQUENCY, combined)[1] == pytest.approx(60.0, abs=0.2)
    # the voltage injection alone reads a loop that is too fast where the ratio is not small
    voltage, _ = injections(loop, 1.0)
    assert measure.phase_margin(FREQUENCY, voltage)[0] > 1.3 * 10e6


def test_margin_reads_the_last_crossing():
    loop = two_pole_loop(FREQUENCY, 60.0)
    # a notch that dips below unity at 1 kHz leaves two more crossings before the real one
    notch = np.where((FREQUENCY > 500) & (FREQUENCY < 2000), 1e-6, 1.0)
    unity, margin = measure.phase_margin(FREQUENCY, loop * notch)
    assert unity == pytest.approx(10e6, rel=0.01)
    assert margin == pytest.approx(60.0, abs=0.2)


def test_margin_is_wrapped():
    loop = two_pole_loop(FREQUENCY, 60.0)
    # positive feedback reads 240 degrees before the wrap
    assert measure.phase_margin(FREQUENCY, -loop)[1] == pytest.approx(-120.0, abs=0.2)
    # a delay of one period at the crossing takes the phase 360 degrees further down
    dense = np.logspace(6, 8, 2001)
    late = two_pole_loop(dense, 60.0) * np.exp(-2j * np.pi * dense * 100e-9)
    assert measure.phase_margin(dense, late)[1] == pytest.approx(60.0, abs=0.2)


def loop_case_gain(frequency):
    """The loop gain of the loop case, from its element values."""
    return 1000 * 10 * (2 / 3) / ((1 + 1j * frequency / 100) * (1 + 1j * frequency / 1e6))


def test_margin_from_ngspice_injections(loop):
    frequency, traces = raw.read_ac(loop, ["tv", "ti"])
    unity, margin = measure.phase_margin(frequency, measure.middlebrook(traces["tv"], traces["ti"]))

    # solve the case's own loop gain for its unity crossing
    low, high = 1e3, 1e7
    for _ in range(100):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop_case_gain(middle)) > 1 else (low, middle)
    expected = 180 + np.degrees(np.angle(loop_case_gain(low)))
    assert unity == pytest.approx(low, rel=0.002)
    assert margin == pytest.approx(expected, abs=0.05)


def test_loop_bench_script_prints_the_margin(loop, monkeypatch, tmp_path, capsys):
    from kawa_tally import post
    shutil.copy(loop, tmp_path / "bias_loop.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["bias_loop"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["pm_deg"]) == pytest.approx(60.0, abs=0.1)
    assert float(printed["loop_gain_db"]) == pytest.approx(20 * np.log10(1000 * 10 * 2 / 3), abs=0.01)


def test_margin_rejects_bad_loops():
    loop = two_pole_loop(FREQUENCY, 60.0)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, loop * 1e-9)
    broken = loop.copy()
    broken[50] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY, broken)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY[:100], loop)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(FREQUENCY[::-1], loop)
    with pytest.raises(measure.MeasureError):
        measure.middlebrook(loop, loop[:100])


# Power-up window

def modulator_run(cycles, flipped=()):
    """Traces of a modulator run as its raw file holds them, with the quantizer input flipped at some edges."""
    time, clock, bits, difference = quantizer_input([1, 1, 1, 0], cycles)
    for k in flipped:
        difference[at_edge(time, k)] *= -1
    enable = np.where(time > 0.2 * PERIOD, 1.8, 0.0)
    level = np.full_like(time, 0.9)
    return time, {
        "v(clk)": clock, "v(enable)": enable, "v(bit)": bits, "i(vsup)": np.full_like(time, -0.6e-3),
        "v(mismatch)": np.zeros_like(time), "v(xmod.v1p)": level, "v(xmod.v1n)": level,
        "v(xmod.v2p)": level + difference / 2, "v(xmod.v2n)": level - difference / 2,
    }


def post_figures(monkeypatch, capsys, bench, run):
    from kawa_tally import post
    monkeypatch.setattr(raw, "read", lambda path, names: (run[0], {name: run[1][name] for name in names}))
    monkeypatch.setenv("SIGNOFF_DIR", "unused")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    status = post.main([bench])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, printed


def test_powerup_counts_64_cycles_after_32(monkeypatch, capsys):
    run = modulator_run(300, flipped=[60, 200])
    status, printed = post_figures(monkeypatch, capsys, "powerup", run)
    assert status == 0
    assert float(printed["ones"]) == pytest.approx(0.75)
    assert int(printed["wrong_decisions"]) == 1
    status, printed = post_figures(monkeypatch, capsys, "modulator", run)
    assert status == 0
    assert int(printed["wrong_decisions"]) == 2


def test_powerup_window_fits_a_short_run(monkeypatch, capsys):
    run = modulator_run(106)
    status, printed = post_figures(monkeypatch, capsys, "powerup", run)
    assert status == 0
    assert float(printed["ones"]) == pytest.approx(0.75)
    status, printed = post_figures(monkeypatch, capsys, "modulator", run)
    assert status == 1
    assert "ones" not in printed


# Raw files

def test_truncated_raw_fails(bitstream, tmp_path):
    data = bitstream.read_bytes()
    for cut in (1, 8, len(data) // 2):
        broken = tmp_path / f"cut{cut}.raw"
        broken.write_bytes(data[:-cut])
        with pytest.raises(raw.RawError):
            raw.read(broken, ["v(clk)", "v(bit)"])


def test_garbled_header_fails(bitstream, tmp_path):
    broken = tmp_path / "header.raw"
    broken.write_bytes(bitstream.read_bytes().replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(raw.RawError):
        raw.read(broken, ["v(clk)", "v(bit)"])


def test_garbled_time_axis_fails(bitstream, tmp_path):
    data = bytearray(bitstream.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    # overwrite the third point's time with a huge value so that time runs backwards after it
    record = 3 * 8
    data[start + 2 * record:start + 2 * record + 8] = np.array([1.0], dtype="<f8").tobytes()
    broken = tmp_path / "axis.raw"
    broken.write_bytes(bytes(data))
    with pytest.raises(raw.RawError):
        raw.read(broken, ["v(clk)", "v(bit)"])


def test_truncated_ac_raw_fails(loop, tmp_path):
    data = loop.read_bytes()
    broken = tmp_path / "cut.raw"
    broken.write_bytes(data[:-40])
    with pytest.raises(raw.RawError):
        raw.read_ac(broken, ["tv", "ti"])


def test_transient_raw_is_not_ac(bitstream):
    with pytest.raises(raw.RawError):
        raw.read_ac(bitstream, ["v(clk)"])


def test_missing_trace_and_file_fail(bitstream, tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(bitstream, ["v(clk)", "v(nothing)"])
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw", ["v(clk)"])


def test_figure_refuses_nan(capsys):
    raw.figure("ones", 0.75)
    assert capsys.readouterr().out == "ones = 0.75\n"
    with pytest.raises(raw.RawError):
        raw.figure("ones", float("nan"))


def test_bench_script_fails_without_its_run(monkeypatch, tmp_path, capsys):
    from kawa_tally import post
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["modulator"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["modulator"]) == 1
    assert "no such raw file" in capsys.readouterr().out


# Dead band of the decision check, centred on the trip point

def offset_inputs(offset, cycles=256):
    """Inputs at the deciding edges, spread around an offset trip point, with the bits that it decides."""
    spread = np.linspace(-0.08, 0.08, cycles)
    sampled = offset + np.roll(spread, 37)
    return sampled > offset, sampled


def test_trip_point_follows_an_offset():
    for offset in (0.008, -0.0075, 0.0):
        bits, sampled = offset_inputs(offset)
        assert measure.trip_point(bits, sampled) == pytest.approx(offset, abs=0.0004)


def test_trip_point_is_not_moved_by_a_lone_wrong_bit():
    bits, sampled = offset_inputs(0.008)
    bits[np.argmin(abs(sampled - 0.04))] = False
    assert measure.trip_point(bits, sampled) == pytest.approx(0.008, abs=0.0004)


def test_trip_point_rejects_garbled_decisions():
    bits, sampled = offset_inputs(0.0)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(np.ones(256, dtype=bool), sampled)
    with pytest.raises(measure.MeasureError):
        measure.trip_point(bits[:100], sampled)
    broken = sampled.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.trip_point(bits, broken)


def mismatch_run(offset, wrong_at=None, wrong_input=0.0):
    """A mismatch run whose quantizer trips at offset, with one wrong decision if asked."""
    time, clock, bits = clock_and_bits([1, 0], 300)
    index = np.floor(time / PERIOD).astype(int)
    cycles = index.max() + 1
    # Decisions alternate, and each input lies 0.2 to 13 mV beyond the trip point
    beyond = 0.0002 + 0.0128 * ((np.arange(cycles) * 7) % 64) / 63
    decided = np.where(np.arange(cycles) % 2 == 0, 1.0, -1.0)
    per_cycle = offset + decided * beyond
    if wrong_at is not None:
        per_cycle[wrong_at] = wrong_input
    difference = per_cycle[index]
    run = modulator_run(300)
    traces = dict(run[1])
    traces.update({"v(clk)": clock, "v(bit)": bits, "v(mismatch)": np.ones_like(time),
                   "v(xmod.v2p)": 0.9 + difference / 2, "v(xmod.v2n)": 0.9 - difference / 2})
    return time, traces


def test_offset_sample_passes_with_a_centred_band(monkeypatch, capsys):
    for offset in (0.009, -0.0074):
        status, printed = post_figures(monkeypatch, capsys, "modulator", mismatch_run(offset))
        assert status == 0
        assert float(printed["trip_point_mv"]) == pytest.approx(offset * 1e3, abs=0.3)
        assert int(printed["wrong_decisions"]) == 0


def test_offset_stream_counts_against_an_uncentred_band():
    time, traces = mismatch_run(0.009)
    edges = measure.rising_edges(time, traces["v(clk)"], 0.9)
    difference = traces["v(xmod.v2p)"] - traces["v(xmod.v2n)"]
    assert measure.wrong_decisions(time, traces["v(bit)"], difference, edges, 32, 256, 0.9, 0.005) > 10
    assert measure.wrong_decisions(time, traces["v(bit)"], difference, edges, 32, 256, 0.9, 0.005, 0.009) == 0


def test_wrong_bit_beside_the_offset_is_counted(monkeypatch, capsys):
    # Edge 101 decides a zero, so 30 mV there lies 21 mV above a 9 mV trip point
    status, printed = post_figures(monkeypatch, capsys, "modulator", mismatch_run(0.009, 101, 0.030))
    assert status == 0
    assert int(printed["wrong_decisions"]) == 1
    # Edge 100 decides a one, and -1 mV lies 10 mV below the trip point though above -5 mV
    status, printed = post_figures(monkeypatch, capsys, "modulator", mismatch_run(0.009, 100, -0.001))
    assert int(printed["wrong_decisions"]) == 1


def test_corner_run_keeps_the_band_on_zero(monkeypatch, capsys):
    run = modulator_run(300, flipped=[100])
    status, printed = post_figures(monkeypatch, capsys, "modulator", run)
    assert float(printed["trip_point_mv"]) == 0
    assert int(printed["wrong_decisions"]) == 1


def test_trip_point_beyond_five_sigma_fails(monkeypatch, capsys):
    status, printed = post_figures(monkeypatch, capsys, "modulator", mismatch_run(0.07))
    assert status == 1
    assert "wrong_decisions" not in printed


def test_garbled_mismatch_switch_fails(monkeypatch, capsys):
    time, traces = mismatch_run(0.0)
    traces["v(mismatch)"] = np.where(time > time[-1] / 2, 1.0, 0.0)
    status, printed = post_figures(monkeypatch, capsys, "modulator", (time, traces))
    assert status == 1


# Charge per bit transition

def integrator_samples(bits, full=0.1, error=0.0, offset=0.0, leak=0.0, skew=0.0):
    """First integrator sampled in the middle of each bit, built from the fitted model's own terms."""
    signs = np.where(np.asarray(bits, dtype=bool), 1.0, -1.0)
    values = [0.02]
    for now, after in zip(signs[:-1], signs[1:]):
        change = offset + leak * values[-1] + full * (now + after) / 2 + skew * (after - now) / 2
        values.append(values[-1] + change + error * abs(after - now) / 2)
    return np.array(values)


def transition_pattern():
    return np.array([k % 2 == 0 for k in range(32)] + [(k // 2) % 2 == 0 for k in range(40)])


def test_transition_fit_recovers_the_error_per_transition():
    from kawa_tally import post
    bits = transition_pattern()
    for error in (1e-5, -2.5e-5):
        full, fitted = post.transition_fit(integrator_samples(bits, error=error, offset=2e-4, leak=-0.01, skew=3e-4), bits)
        assert full == pytest.approx(0.1, rel=1e-6)
        assert fitted == pytest.approx(error, rel=1e-6)


def test_transition_fit_follows_a_doubled_error_and_ignores_the_skew():
    from kawa_tally import post
    bits = transition_pattern()
    _, single = post.transition_fit(integrator_samples(bits, error=1e-5), bits)
    _, double = post.transition_fit(integrator_samples(bits, error=2e-5, skew=1e-3), bits)
    assert double == pytest.approx(2 * single, rel=1e-6)


def test_transition_fit_rejects_bits_that_never_change_their_rate():
    from kawa_tally import post
    bits = np.array([k % 2 == 0 for k in range(72)])
    with pytest.raises(measure.MeasureError):
        post.transition_fit(integrator_samples(bits, error=1e-5), bits)
    with pytest.raises(measure.MeasureError):
        post.transition_fit(integrator_samples(transition_pattern())[:40], transition_pattern())
    broken = integrator_samples(transition_pattern())
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        post.transition_fit(broken, transition_pattern())


# Recovery from overload

def overload_run(recover_at, cycles=300):
    """Bits all ones and swings of 0.3 V until the overload ends at edge 96, then three ones in four."""
    time, clock, _ = clock_and_bits([1], cycles)
    decided = np.floor(time / PERIOD - 1).astype(int)
    bits = np.array([1 if k < 96 else [1, 1, 1, 0][k % 4] for k in decided]) * 1.8
    index = np.floor(time / PERIOD).astype(int)
    swing = np.where(index < recover_at, 0.3, 0.1)
    enable = np.where(time > 0.2 * PERIOD, 1.8, 0.0)
    traces = {"v(clk)": clock, "v(enable)": enable, "v(bit)": bits}
    for stage in ("v1", "v2"):
        traces[f"v(xmod.{stage}p)"] = 0.9 + swing
        traces[f"v(xmod.{stage}n)"] = 0.9 - swing
    return time, traces


def test_overload_recovery_counts_cycles_after_the_overload(monkeypatch, capsys):
    for recover_at, expected in ((101, 5), (121, 25)):
        status, printed = post_figures(monkeypatch, capsys, "overload", overload_run(recover_at))
        assert status == 0
        assert int(printed["recovery_cycles"]) == expected
        assert float(printed["overload_ones"]) == pytest.approx(1.0)
        assert float(printed["v1_overload_peak_v"]) == pytest.approx(0.3)
        assert float(printed["ones_after"]) == pytest.approx(0.75, abs=0.01)


def test_overload_without_recovery_fails(monkeypatch, capsys):
    status, printed = post_figures(monkeypatch, capsys, "overload", overload_run(400))
    assert status == 1
    assert "recovery_cycles" not in printed
