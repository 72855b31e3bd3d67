"""Tests of the transient noise check's measurement"""

import math

import numpy as np
import pytest

from analysis import noise_check
from analysis.measure import MeasureError

POLE = 0.815
INNOVATION_V = 30e-6
WHITE_V = 20e-6


def made_up_state(count, seed, innovation=INNOVATION_V, white=WHITE_V, pole=POLE):
    """AR(1) state from zero with white noise added, as the sampled difference record."""
    rng = np.random.default_rng(seed)
    state = np.zeros(count)
    steps = rng.normal(0, innovation, count)
    for n in range(1, count):
        state[n] = pole * state[n - 1] + steps[n - 1]
    return state + rng.normal(0, white, count)


def write_record(folder, cycles=40, sigma=2.345e-3, seed=3, nan_at=None, end_cycles=None):
    """Source settings and a wrdata record of the transient deck, with a held gaussian source."""
    period, start, hold = 325.52e-9, 10e-9 + 2 * 325.52e-9, 2e-9
    (folder / "noise_check_source.txt").write_text(
        f"period = {period:.10e}\nstart = {start:.10e}\ncycles = {cycles:.10e}\ngx = 5.0e-04\n"
        f"rx = 1.0e+06\nhold = {hold:.10e}\nsigma = {sigma:.10e}\ninjection = {1 if sigma else 0}\n")
    end = start + (cycles if end_cycles is None else end_cycles) * period
    time = np.arange(0, end, 1e-9)
    rng = np.random.default_rng(seed)
    draws = rng.normal(0, sigma, int(end / hold) + 2) if sigma else np.zeros(int(end / hold) + 2)
    source = np.where(time >= start, draws[np.floor((time - start) / hold).astype(int)], 0.0)
    state = 1e-4 * np.sin(2 * np.pi * time / (7 * period))
    if nan_at is not None:
        state[nan_at] = math.nan
    columns = np.column_stack([time, state * 1.01, time, state, time, source])
    np.savetxt(folder / "noise_check_record.txt", columns)
    return folder


def test_recovers_known_innovation():
    print("noise_check: AR(1) with white noise, 160 samples, seed 5")
    state = made_up_state(161, seed=5)
    innovation, spread = noise_check.innovation_estimate(state, POLE, WHITE_V ** 2)
    print(f"noise_check: {math.sqrt(innovation) * 1e6:.2f} uV against {INNOVATION_V * 1e6:.2f}")
    assert abs(innovation - INNOVATION_V ** 2) < 2 * spread


def test_spread_matches_the_seed_spread():
    print("noise_check: 300 records of 160 samples, seeds 100 to 399")
    estimates, spreads = [], []
    for seed in range(100, 400):
        innovation, spread = noise_check.innovation_estimate(made_up_state(161, seed), POLE, WHITE_V ** 2)
        estimates.append(innovation)
        spreads.append(spread)
    estimates = np.array(estimates)
    assert abs(estimates.mean() / INNOVATION_V ** 2 - 1) < 0.03
    assert abs(estimates.std() / np.mean(spreads) - 1) < 0.15


def test_autocovariance_leaves_white_noise_out():
    print("noise_check: lag-1 and lag-2 estimate on a long record, seed 8")
    pole, innovation = noise_check.autocovariance_estimate(made_up_state(200000, seed=8, white=60e-6))
    assert abs(pole - POLE) < 0.02
    assert abs(math.sqrt(innovation) / INNOVATION_V - 1) < 0.05


@pytest.mark.parametrize("samples", [np.zeros(0), np.zeros(10), np.full(100, math.nan)])
def test_short_or_nan_samples_fail(samples):
    with pytest.raises(MeasureError):
        noise_check.innovation_estimate(samples, POLE, 0.0)


def test_white_part_larger_than_the_record_fails():
    with pytest.raises(MeasureError):
        noise_check.innovation_estimate(made_up_state(161, seed=5), POLE, (1e-3) ** 2)


def test_record_is_sampled_and_source_checked(tmp_path):
    print("noise_check: made-up record of 40 cycles")
    source, state, output, level = noise_check.read_record(write_record(tmp_path))
    assert state.size == 40 and output.size == 40
    assert abs(level / source["sigma"] - 1) < 0.1


def test_missing_record_fails(tmp_path):
    write_record(tmp_path)
    (tmp_path / "noise_check_record.txt").unlink()
    with pytest.raises(MeasureError):
        noise_check.read_record(tmp_path)


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_check.read_record(write_record(tmp_path, end_cycles=30))


def test_nan_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise_check.read_record(write_record(tmp_path, nan_at=5000))


def test_empty_record_fails(tmp_path):
    write_record(tmp_path)
    (tmp_path / "noise_check_record.txt").write_text("")
    with pytest.raises(MeasureError):
        noise_check.read_record(tmp_path)


def test_source_at_the_wrong_level_fails(tmp_path):
    write_record(tmp_path)
    text = (tmp_path / "noise_check_source.txt").read_text()
    (tmp_path / "noise_check_source.txt").write_text(text.replace("sigma = 2.3450000000e-03",
                                                                  "sigma = 4.6900000000e-03"))
    with pytest.raises(MeasureError):
        noise_check.read_record(tmp_path)


def test_hold_weight_of_a_slow_node_is_one():
    frequency = np.logspace(1, 9, 161)
    density = 1 / np.sqrt(1 + (frequency / 1e6) ** 2)
    assert abs(noise_check.hold_weight(frequency, density, 2e-9) - 1) < 0.01
    fast = 1 / np.sqrt(1 + (frequency / 3e8) ** 2)
    assert noise_check.hold_weight(frequency, fast, 2e-9) < 0.8
