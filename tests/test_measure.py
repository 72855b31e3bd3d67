"""Tests of the bench measurements"""

import math

import numpy as np
import pytest

from analysis import measure

FS = measure.FS_HZ
LENGTH = 2048
BIN = 4


def tone(amplitude=0.5, length=LENGTH, bin_=BIN):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * bin_ * n / length + 0.3)


def band_noise(rms, length=LENGTH, seed=1):
    """White noise confined to bins 8 to 13, with a known power."""
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(length // 2 + 1, dtype=complex)
    bins = np.arange(8, 14)
    spectrum[bins] = np.exp(2j * np.pi * rng.random(bins.size))
    noise = np.fft.irfft(spectrum, length)
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def shaped_noise(rms, length=LENGTH, seed=2):
    """Second-order highpass noise, as a modulator leaves above the band."""
    rng = np.random.default_rng(seed)
    white = rng.uniform(-0.5, 0.5, length + 2)
    shaped = white[2:] - 2 * white[1:-1] + white[:-2]
    return shaped * rms / np.sqrt(np.mean(shaped ** 2))


def test_sndr_of_known_in_band_noise():
    signal = tone(0.5)
    noise = band_noise(0.5 / math.sqrt(2) * 10 ** (-70 / 20))
    assert measure.sndr_db(signal + noise, BIN) == pytest.approx(70.0, abs=0.3)


def test_sndr_follows_amplitude():
    noise = band_noise(1e-4)
    low = measure.sndr_db(tone(0.25) + noise, BIN)
    high = measure.sndr_db(tone(0.5) + noise, BIN)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.1)


def test_sndr_ignores_large_shaped_noise_above_band():
    signal = tone(0.5)
    in_band = band_noise(0.5 / math.sqrt(2) * 10 ** (-80 / 20))
    out_of_band = shaped_noise(0.05)
    assert measure.sndr_db(signal + in_band + out_of_band, BIN) == pytest.approx(80.0, abs=0.5)


def test_sndr_ignores_offset_and_sign():
    record = tone(0.5) + band_noise(1e-4)
    reference = measure.sndr_db(record, BIN)
    assert measure.sndr_db(0.3 - record, BIN) == pytest.approx(reference, abs=1e-6)


def test_sndr_sees_harmonic_distortion():
    n = np.arange(LENGTH)
    fundamental = 0.5 * np.sin(2 * np.pi * BIN * n / LENGTH)
    third = 0.5 * 10 ** (-60 / 20) * np.sin(2 * np.pi * 3 * BIN * n / LENGTH)
    assert measure.sndr_db(fundamental + third, BIN) == pytest.approx(60.0, abs=0.1)


def test_sndr_refuses_bad_records():
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.zeros(16), BIN)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.full(LENGTH, np.nan), BIN)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(tone(), 40)
    with pytest.raises(measure.MeasureError):
        measure.sndr_db(np.zeros(LENGTH), BIN)


def test_cycle_means_of_a_duty_cycle():
    period = 1.0
    time = np.array([0.0, 0.25, 0.25 + 1e-9, 1.0, 1.0 + 1e-9, 1.25, 1.25 + 1e-9, 2.0])
    value = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    means = measure.cycle_means(time, value, period, 0.0, 2)
    assert means == pytest.approx([0.25, 0.25], abs=1e-6)


def test_cycle_means_follow_the_start_edge():
    time = np.linspace(0, 3, 3001)
    value = time.copy()
    assert measure.cycle_means(time, value, 1.0, 0.0, 2) == pytest.approx([0.5, 1.5])
    assert measure.cycle_means(time, value, 1.0, 0.5, 2) == pytest.approx([1.0, 2.0])


def test_cycle_means_refuse_a_short_record():
    time = np.linspace(0, 1.5, 100)
    with pytest.raises(measure.MeasureError):
        measure.cycle_means(time, time, 1.0, 0.0, 2)


def test_pole_and_corner_of_the_lossy_integrator():
    pole = 1 - 0.1850
    steps = np.array([-0.4 + 0.8 * (1 - pole ** k) for k in range(30)])
    assert measure.pole_from_step(steps) == pytest.approx(pole, rel=1e-9)
    assert measure.pole_from_step(-steps) == pytest.approx(pole, rel=1e-9)
    assert measure.corner_khz(pole) == pytest.approx(100.0, abs=0.1)
    assert measure.corner_khz(0.9) == pytest.approx(51.51, abs=0.05)


def test_pole_skips_a_cycle_that_straddles_the_step():
    pole = 0.8
    levels = [-0.4] * 5 + [0.4 - 0.8 * pole ** k for k in range(1, 30)]
    means = [0.3 * a + 0.7 * b for a, b in zip(levels[:-1], levels[1:])]
    assert measure.pole_from_step(means) == pytest.approx(pole, rel=1e-6)


def test_pole_skips_the_slewing_cycles():
    pole = 0.8
    levels = [-0.4] * 5 + [0.4 - 0.8 * pole ** k for k in range(1, 30)]
    levels[5] -= 0.1
    levels[6] -= 0.03
    assert measure.pole_from_step(levels) == pytest.approx(pole, rel=1e-6)
    assert measure.pole_from_step(levels, settle=0) != pytest.approx(pole, rel=1e-3)


def test_pole_refuses_flat_or_ringing_records():
    with pytest.raises(measure.MeasureError):
        measure.pole_from_step(np.zeros(30))
    with pytest.raises(measure.MeasureError):
        measure.pole_from_step(np.array([(-0.8) ** k for k in range(30)]))
    with pytest.raises(measure.MeasureError):
        measure.corner_khz(1.2)


def test_element_errors_in_both_orders():
    readings = np.full(8, -0.6)
    readings[2] += 0.002
    readings[5] -= 0.004
    errors = measure.element_errors_pct(readings)
    assert np.max(np.abs(errors)) == pytest.approx(100 * 0.00375 / 0.2, rel=1e-6)
    assert np.argmax(np.abs(errors)) == 5
    reversed_errors = measure.element_errors_pct(readings[::-1])
    assert np.max(np.abs(reversed_errors)) == pytest.approx(np.max(np.abs(errors)))
    assert np.argmax(np.abs(reversed_errors)) == 2


def test_element_errors_refuse_a_missing_reading():
    with pytest.raises(measure.MeasureError):
        measure.element_errors_pct(np.full(7, -0.6))
    with pytest.raises(measure.MeasureError):
        measure.element_errors_pct([-0.6] * 7 + [float("nan")])


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 10e-9
    value = 1 - np.exp(-time / tau)
    expected = tau * math.log(1 / 1e-3)
    assert measure.settle_time(time, value, 0.0, 1.0, 1e-3) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, -value, 0.0, -1.0, 1e-3) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, value, 20e-9, 1.0, 1e-3) == pytest.approx(expected - 20e-9, rel=1e-3)


def test_settle_time_refuses_a_record_that_never_settles():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(time * 1e8), 0.0, 0.0, 1e-3)


def test_read_columns_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    time, (first, second) = measure.read_columns(good, 2)
    assert list(first) == [1, 3] and list(second) == [2, 4]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\nnot a number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, 1)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(good, 1)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt", 1)


# Tone against the ideal response to its own codes

TONE_BIN, TONE_RECORD = 4, 2048
TONE_HZ = FS * TONE_BIN / TONE_RECORD


def dwa_levels(codes, sigma=0.0, seed=5):
    """Element sums of a DWA ring of eight with weights drawn at sigma."""
    rng = np.random.default_rng(seed)
    weights = 1 + sigma * rng.standard_normal(8)
    weights += 1 - weights.mean()
    pointer = 0
    levels = []
    for code in codes:
        high = sum(weights[(pointer + k) % 8] for k in range(code))
        levels.append(2 * high - weights.sum())
        pointer = (pointer + code) % 8
    return np.array(levels)


def core_record(cycles, sigma=0.0, hd3_db=None, noise_uv=0.0, delay=2, seed=7):
    """Cycle means of an ideal core with element mismatch, third-order distortion and white noise."""
    codes = measure.modulator_codes(cycles, TONE_BIN, TONE_RECORD)
    response = measure.lossy_response(dwa_levels(codes, sigma, seed), 0.815)
    response = np.concatenate((np.zeros(delay), response))[:cycles]
    means = 0.6 * response + 0.4 * np.concatenate(([0.0], response[:-1])) + 2e-3
    if hd3_db is not None:
        peak = 0.8 * 10 ** (-3 / 20)
        means = means - 4 * 10 ** (hd3_db / 20) / peak ** 2 * means ** 3
    means = means + noise_uv * 1e-6 * np.random.default_rng(seed + 1).standard_normal(cycles)
    return codes, means


def test_modulator_codes_follow_the_tone():
    codes = measure.modulator_codes(TONE_RECORD, TONE_BIN, TONE_RECORD)
    assert codes.min() >= 0 and codes.max() <= 8
    level = (2 * codes - 8) / 8
    n = np.arange(TONE_RECORD)
    fitted = 2 / TONE_RECORD * np.dot(level, np.sin(2 * np.pi * TONE_BIN * n / TONE_RECORD))
    assert fitted == pytest.approx(10 ** (-3 / 20), rel=0.01)


def test_tone_sndr_of_the_ideal_core_is_its_quantisation():
    codes, means = core_record(1100)
    result = measure.tone_sndr(means[64:1088], codes, 64, TONE_BIN, TONE_RECORD)
    assert result["error_uvrms"] < 0.01
    assert result["sndr_db"] == pytest.approx(result["quantisation_db"], abs=0.01)
    assert result["delay_cycles"] == 2
    assert result["pole"] == pytest.approx(0.815, abs=1e-6)
    assert result["gain"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("length", [1024, 512])
def test_tone_sndr_counts_flat_in_band_error_over_the_whole_band(length):
    codes, means = core_record(1100)
    record = means[64:64 + length]
    error_rms = 30e-6
    rng = np.random.default_rng(11)
    # Spread the error evenly over the record's own in-band bins, the tone's bin left out
    spectrum = np.zeros(record.size // 2 + 1, dtype=complex)
    bins = [k for k in range(1, int(20e3 * record.size / FS) + 1) if k != record.size * TONE_BIN // TONE_RECORD]
    spectrum[bins] = np.exp(2j * np.pi * rng.random(len(bins)))
    error = np.fft.irfft(spectrum, record.size)
    error *= error_rms / np.sqrt(np.mean(error ** 2))
    result = measure.tone_sndr(record + error, codes, 64, TONE_BIN, TONE_RECORD)

    signal = 0.5 * (0.8 * 10 ** (-3 / 20)) ** 2
    quantisation = 10 ** (-result["quantisation_db"] / 10)
    expected = -10 * math.log10(quantisation + error_rms ** 2 / signal)
    print(f"flat error over {length} cycles: read {result['sndr_db']:.2f} dB, expected {expected:.2f} dB")
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["error_uvrms"] == pytest.approx(1e6 * error_rms, rel=0.06)


@pytest.mark.parametrize("length", [1024, 512])
@pytest.mark.parametrize("start", [64, 2000, 6000])
def test_short_record_reads_the_long_one(start, length):
    impairments = dict(sigma=0.0025, hd3_db=-85, noise_uv=20)
    codes, means = core_record(16448 + 64, **impairments)
    long_result = measure.tone_sndr(means[64:16448 + 64], codes, 64, TONE_BIN, TONE_RECORD)
    short_result = measure.tone_sndr(means[start:start + length], codes, start, TONE_BIN, TONE_RECORD)
    print(f"{length} cycles from {start}: short {short_result['sndr_db']:.2f} dB, long {long_result['sndr_db']:.2f} dB")
    assert short_result["sndr_db"] == pytest.approx(long_result["sndr_db"], abs=1.0)


def test_tone_sndr_sees_distortion():
    codes, means = core_record(1100, hd3_db=-70)
    result = measure.tone_sndr(means[64:1088], codes, 64, TONE_BIN, TONE_RECORD)
    assert result["sndr_db"] == pytest.approx(70.0, abs=0.3)


def test_tone_sndr_refuses_a_wrong_sign_or_gain():
    codes, means = core_record(1100)
    with pytest.raises(measure.MeasureError):
        measure.tone_sndr(-means[64:1088], codes, 64, TONE_BIN, TONE_RECORD)
    with pytest.raises(measure.MeasureError):
        measure.tone_sndr(0.5 * means[64:1088], codes, 64, TONE_BIN, TONE_RECORD)


def test_tone_sndr_refuses_bad_records():
    codes, means = core_record(1100)
    with pytest.raises(measure.MeasureError):
        measure.tone_sndr(means[64:100], codes, 64, TONE_BIN, TONE_RECORD)
    with pytest.raises(measure.MeasureError):
        measure.tone_sndr(np.full(1024, np.nan), codes, 64, TONE_BIN, TONE_RECORD)
    with pytest.raises(measure.MeasureError):
        measure.tone_sndr(means[64:1088], codes[:500], 64, TONE_BIN, TONE_RECORD)


def white_readings(rms, hd3_db=None, seeds=40, start=64, length=512):
    """Tone readings of one ideal core record with white error over the whole Nyquist band, one per seed."""
    codes, means = core_record(start + length + 8, hd3_db=hd3_db)
    readings = []
    for seed in range(seeds):
        noise = rms * np.random.default_rng(100 + seed).standard_normal(length)
        readings.append(measure.tone_sndr(means[start:start + length] + noise, codes, start, TONE_BIN, TONE_RECORD))
    return readings


def test_tone_sndr_reads_white_error_without_bias():
    rms = 300e-6
    readings = white_readings(rms)
    expected = rms ** 2 * 2 * measure.BAND_HZ / FS
    mean_power = np.mean([(1e-6 * reading["error_uvrms"]) ** 2 for reading in readings])
    offset_db = 10 * math.log10(mean_power / expected)
    print(f"white error of {1e6 * rms:.0f} uV a cycle over 40 seeds: in-band power off by {offset_db:+.2f} dB")
    assert abs(offset_db) < 0.5


@pytest.mark.parametrize("rms, hd3_db", [(300e-6, None), (100e-6, -85)])
def test_tone_sndr_spread_matches_the_seeds(rms, hd3_db):
    readings = white_readings(rms, hd3_db)
    observed = np.std([reading["sndr_db"] for reading in readings])
    printed = np.mean([reading["sndr_spread_db"] for reading in readings])
    print(f"white error of {1e6 * rms:.0f} uV, HD3 {hd3_db} dBc: printed spread {printed:.2f} dB, "
          f"seed to seed {observed:.2f} dB")
    assert 1 / 1.6 < printed / observed < 1.6


def test_tone_sndr_spread_of_a_clean_record_is_small():
    codes, means = core_record(1100, hd3_db=-85, noise_uv=1)
    result = measure.tone_sndr(means[64:576], codes, 64, TONE_BIN, TONE_RECORD)
    assert result["sndr_db"] == pytest.approx(85.0, abs=0.3)
    assert result["sndr_spread_db"] < 0.1


def test_code_errors_find_an_error_at_code_8():
    codes, means = core_record(600)
    delayed = np.concatenate(([4, 4], codes))[:600]
    means = means + np.where(delayed == 8, -100e-6, 0.0)
    result = measure.tone_sndr(means[64:576], codes, 64, TONE_BIN, TONE_RECORD)
    errors = result["code_errors_v"]
    print("error by code, uV: " + ", ".join(f"{code}: {1e6 * value:.1f}" for code, value in errors.items()))
    assert sorted(errors) == list(range(9))
    assert 1e6 * errors[8] == pytest.approx(-100, abs=20)
    assert all(abs(1e6 * errors[code]) < 15 for code in range(8))


def test_code_errors_leave_out_codes_that_never_occur():
    codes, means = core_record(600)
    result = measure.tone_sndr(means[64:576], codes, 64, TONE_BIN, TONE_RECORD)
    present = set(int(code) for code in np.concatenate(([4, 4], codes))[64:576])
    assert set(result["code_errors_v"]) == present
