"""Tests of the loop model and of its block data."""

import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kawa_tally import model, model_bench, raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BLOCK_FILES = ("model_ac.raw", "model_step.raw", "model_quantizer.raw", "blocks_ac.log")
SHORT = 16384

# Second order, one bit, OSR 128, -6 dBFS: (A^2/2) / ((2^2/12) * pi^4 / (5 * OSR^5))
THEORY_DB = 10 * np.log10((10 ** (-6 / 20)) ** 2 / 2 / ((4 / 12) * np.pi ** 4 / (5 * 128.0 ** 5)))


def sqnr(blocks, cycles=SHORT):
    return model.sndr_db(model.Loop(blocks), None, cycles)


def v2_peak(blocks):
    return model.ones_fraction(model.Loop(blocks), 0.5, None)[1][1]


def second_order_dt(cycles, amplitude):
    """Bits of a discrete-time modulator whose noise transfer is exactly (1 - 1/z)^2."""
    errors = [0.0, 0.0]
    bits = np.zeros(cycles, dtype=bool)
    for n in range(cycles):
        value = amplitude * np.sin(2 * np.pi * model.TONE * n / model.CLOCK) - 2 * errors[-1] + errors[-2]
        bits[n] = value > 0
        errors.append((1.0 if bits[n] else -1.0) - value)
    return bits


@pytest.fixture(scope="module")
def textbook():
    return model.textbook()


@pytest.fixture(scope="module")
def block_runs(tmp_path_factory):
    """The model bench at typical, run once for this module, with its block runs left in its folder."""
    out = tmp_path_factory.mktemp("model_bench")
    print("running the model bench at typical for its block runs")
    done = subprocess.run(["signoff", "sim", "signoff/kawa_tally.toml", "model", "--corner", "typical", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    folder = out / "spec" / "model" / "typical"
    missing = [name for name in BLOCK_FILES if not (folder / name).is_file()]
    if done.returncode != 0 or missing:
        pytest.fail(f"the model bench left no {', '.join(missing) or 'failure-free run'}:\n{done.stdout}{done.stderr}")
    return folder


@pytest.fixture
def runs(block_runs, tmp_path):
    """A copy of the block runs of the typical corner, which a test may spoil."""
    for name in BLOCK_FILES:
        shutil.copy(block_runs / name, tmp_path)
    return tmp_path


# Ideal blocks

def test_textbook_coefficients(textbook):
    print("checking the loop filter of the ideal blocks")
    assert textbook.coefficients() == pytest.approx((1.0, 2.0, 0.875))


def test_textbook_sqnr_near_theory(textbook):
    print(f"theory at -6 dBFS: {THEORY_DB:.1f} dB; running 65,536 cycles")
    result = sqnr(textbook, model.SNDR_CYCLES)
    print(f"ideal blocks: {result:.1f} dB")
    # A one-bit quantizer falls a few dB short of the linear theory
    assert THEORY_DB - 6 <= result <= THEORY_DB + 2


def test_textbook_matches_discrete_time(textbook):
    print("comparing with a discrete-time (1 - 1/z)^2 modulator")
    amplitude = model.FULL_SCALE * 10 ** (model.TONE_DBFS / 20)
    reference = model.measure.sndr_db(second_order_dt(model.SNDR_CYCLES, amplitude), model.CLOCK, model.TONE, model.BAND)
    result = sqnr(textbook, model.SNDR_CYCLES)
    print(f"continuous time {result:.1f} dB, discrete time {reference:.1f} dB")
    assert abs(result - reference) <= 2


@pytest.mark.parametrize("fraction, expected", [(-0.5, 0.25), (0.0, 0.5), (0.5, 0.75)])
def test_textbook_ones(textbook, fraction, expected):
    print(f"fraction of ones at {fraction:+.1f} of full scale")
    ones, _ = model.ones_fraction(model.Loop(textbook), fraction, None)
    assert abs(ones - expected) <= 1 / 256


# Non-ideal blocks move the figures the right way

def test_lower_gain_lowers_sqnr(textbook):
    print("OTA DC gain of 10, then 5")
    gains = [dataclasses.replace(textbook, gm1=1e-3, gm2=1e-3, r_out1=gain / 1e-3, r_out2=gain / 1e-3) for gain in (10, 5)]
    high, low = sqnr(gains[0]), sqnr(gains[1])
    print(f"{high:.1f} dB, then {low:.1f} dB")
    assert low < high - 2


def test_longer_delay_lowers_sqnr(textbook):
    print("excess delay of 6 ns, then 12 ns")
    short, long = (dataclasses.replace(textbook, dac_delay=model.PERIOD / 2 + delay) for delay in (6e-9, 12e-9))
    print(f"v2 peak {v2_peak(short):.4f} V, then {v2_peak(long):.4f} V")
    assert sqnr(long) < sqnr(short) - 2
    assert v2_peak(long) > v2_peak(short)


def test_more_hysteresis_lowers_sqnr(textbook):
    print("hysteresis of 20 mV, then 40 mV")
    small, large = (dataclasses.replace(textbook, hysteresis=value) for value in (20e-3, 40e-3))
    assert sqnr(large) < sqnr(small) - 1
    assert v2_peak(large) > v2_peak(small)


def test_noise_is_seeded(textbook):
    print("two runs with input noise and the same seed")
    noisy = model.Loop(dataclasses.replace(textbook, noise_density=150e-9))
    first = model.sndr_db(noisy, np.random.default_rng(1), SHORT)
    second = model.sndr_db(noisy, np.random.default_rng(1), SHORT)
    assert first == second
    assert first < sqnr(textbook) - 3


def test_unstable_blocks_raise(textbook):
    print("a second pole far beyond the crossover's reach")
    with pytest.raises(model.ModelError):
        model.Loop(dataclasses.replace(textbook, gm1=10.0, c_out1=1e-15, c_in1=1e-15, pole1=1e-12))


def test_edges_outside_the_period_raise(textbook):
    with pytest.raises(model.ModelError):
        model.Loop(dataclasses.replace(textbook, dac_delay=model.PERIOD * 1.01))


# Block data

def test_typical_runs_give_plausible_blocks(runs):
    print("fitting the stored typical block runs")
    blocks, details = model_bench.blocks_from_runs(runs, 1.8)
    assert blocks.dac1 == pytest.approx(10.01e-6, rel=1e-3)
    assert blocks.coefficients()[1] == pytest.approx(2.3, abs=0.1)
    for decibels, degrees in details["errors"].values():
        assert decibels <= model_bench.FIT_ERROR_DB and degrees <= model_bench.FIT_ERROR_DEG


@pytest.mark.parametrize("name", BLOCK_FILES)
def test_missing_block_data_raises(runs, name):
    print(f"without {name}")
    (runs / name).unlink()
    with pytest.raises((raw.RawError, model_bench.BenchError)):
        model_bench.blocks_from_runs(runs, 1.8)


@pytest.mark.parametrize("name", ["model_ac.raw", "model_step.raw", "model_quantizer.raw"])
def test_truncated_raw_raises(runs, name):
    print(f"with {name} cut short")
    data = (runs / name).read_bytes()
    (runs / name).write_bytes(data[:len(data) * 2 // 3])
    with pytest.raises(raw.RawError):
        model_bench.blocks_from_runs(runs, 1.8)


def test_garbled_log_raises(runs):
    print("with a DAC current that is not a number")
    log = runs / "blocks_ac.log"
    garbled, count = re.subn(r"^value lserv1n_i \S+$", "value lserv1n_i nan", log.read_text(), flags=re.M)
    assert count == 1, "the log holds no single DAC current line to garble"
    log.write_text(garbled)
    with pytest.raises(model_bench.BenchError):
        model_bench.blocks_from_runs(runs, 1.8)


def test_missing_value_raises(runs):
    print("with the noise line gone")
    log = runs / "blocks_ac.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "noise_total" not in line))
    with pytest.raises(model_bench.BenchError):
        model_bench.blocks_from_runs(runs, 1.8)


def test_out_of_range_parameter_raises(runs):
    print("with DAC2 at twice its current")
    blocks, _ = model_bench.blocks_from_runs(runs, 1.8)
    with pytest.raises(model_bench.BenchError):
        model_bench.check_ranges(dataclasses.replace(blocks, dac2=2 * blocks.dac2))


def test_failed_simulation_raises(tmp_path):
    print("running a deck whose cell is missing")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_deck("model_broken", tmp_path, CASES / "model_header.spice", CASES / "model_header.spice", CASES)
