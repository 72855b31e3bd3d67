"""Tests of the bench post steps on made-up records"""

import math

import numpy as np
import pytest

from analysis import measure, post
from conftest import parse_figures

PERIOD = post.PERIOD_S
FIRST = post.FIRST_EDGE_S
SUPPLY = 1.8


def write_wrdata(path, time, columns):
    """An ngspice wrdata file: a time and a value column for each vector."""
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(path, table, fmt="%.15e")


def staircase(levels, rise_s=1e-13):
    """Time and value of a record that holds levels[k] over cycle k, so that its cycle means are exact."""
    edges = FIRST + PERIOD * np.arange(len(levels) + 1)
    time = np.concatenate(([0.0], np.column_stack((edges[:-1] + rise_s, edges[1:])).ravel()))
    value = np.concatenate(([levels[0]], np.repeat(levels, 2)))
    return time, value


def run_post(monkeypatch, capsys, folder, argv):
    """Run a post step on folder; its exit code, figures and error text."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    code = post.main(argv)
    captured = capsys.readouterr()
    figures = parse_figures(captured.out)
    print(captured.out + captured.err)
    return code, figures, captured.err


def assert_fails(monkeypatch, capsys, folder, argv):
    code, figures, error = run_post(monkeypatch, capsys, folder, argv)
    assert code != 0
    assert "measurement failed" in error and len(error.strip().splitlines()) == 1
    return error


def bad_records(tmp_path, name, time, columns, short_s):
    """Folders holding a missing, an empty, a short and a NaN record of the same bench."""
    folders = {}
    for case in ("missing", "empty", "short", "nan"):
        folder = tmp_path / case
        folder.mkdir()
        folders[case] = folder
    (folders["empty"] / name).write_text("")
    keep = time <= time[-1] - short_s
    write_wrdata(folders["short"] / name, time[keep], [column[keep] for column in columns])
    spoiled = [column.copy() for column in columns]
    spoiled[-1][time.size // 2] = np.nan
    write_wrdata(folders["nan"] / name, time, spoiled)
    return folders


def check_bad_records(monkeypatch, capsys, tmp_path, name, time, columns, argv, short_s=PERIOD):
    for case, folder in bad_records(tmp_path, name, time, columns, short_s).items():
        print(f"{argv[0]}: {case} record")
        assert_fails(monkeypatch, capsys, folder, argv)


# Tone

TONE_BIN, TONE_RECORD = 4, 2048


def tone_levels(cycles, hd3_db=None, code_8_error=0.0):
    """Cycle means of an ideal core two cycles behind its codes, with a third harmonic and an error at code 8."""
    codes = measure.modulator_codes(cycles, TONE_BIN, TONE_RECORD)
    delayed = np.concatenate(([4, 4], codes))[:cycles]
    response = measure.lossy_response(2 * delayed - 8, 0.815)
    means = 0.6 * response + 0.4 * np.concatenate(([0.0], response[:-1])) + 2e-3
    if hd3_db is not None:
        peak = 0.8 * 10 ** (-3 / 20)
        means = means - 4 * 10 ** (hd3_db / 20) / peak ** 2 * means ** 3
    return means + np.where(delayed == 8, code_8_error, 0.0)


def write_tone(folder, means):
    time, vd = staircase(means)
    write_wrdata(folder / "tone.txt", time, [vd, np.full(time.size, 0.9)])


def test_tone_reads_a_known_third_harmonic(monkeypatch, capsys, tmp_path):
    write_tone(tmp_path, tone_levels(577, hd3_db=-80))
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["tone"])
    assert code == 0
    expected = -10 * math.log10(10 ** (-8) + 10 ** (-figures["quantisation_db"] / 10))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.3)
    assert 0 <= figures["sndr_spread_db"] < 0.1
    assert figures["pole"] == pytest.approx(0.815, abs=1e-4)
    assert figures["gain"] == pytest.approx(1.0, abs=0.01)
    assert figures["delay_cycles"] == 2
    assert figures["out_cm_v"] == pytest.approx(0.9)


def test_tone_prints_the_error_at_each_code(monkeypatch, capsys, tmp_path):
    write_tone(tmp_path, tone_levels(577, code_8_error=-100e-6))
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["tone"])
    assert code == 0
    assert figures["code_error_8_uv"] == pytest.approx(-100, abs=20)
    assert figures["extreme_code_error_uv"] == pytest.approx(-figures["code_error_8_uv"])
    assert figures["inner_code_error_uv"] < 15
    assert all(f"code_error_{code}_uv" in figures for code in range(9))


def test_tone_refuses_a_swapped_sign(monkeypatch, capsys, tmp_path):
    write_tone(tmp_path, -tone_levels(577))
    assert_fails(monkeypatch, capsys, tmp_path, ["tone"])


def test_tone_refuses_bad_records(monkeypatch, capsys, tmp_path):
    time, vd = staircase(tone_levels(577))
    check_bad_records(monkeypatch, capsys, tmp_path, "tone.txt", time, [vd, np.full(time.size, 0.9)], ["tone"])


# Test mode

def selection_levels(offsets):
    levels = np.full(219, -0.6)
    for element, offset in enumerate(offsets):
        end = 48 + 2 + 24 * element
        levels[end - 8:end] += offset
    return levels


def test_test_mode_reads_a_known_element_error(monkeypatch, capsys, tmp_path):
    offsets = np.zeros(8)
    offsets[3] = 2e-3
    time, vd = staircase(selection_levels(offsets))
    write_wrdata(tmp_path / "test_mode.txt", time, [vd])
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["test_mode"])
    assert code == 0
    assert figures["reading_3_v"] == pytest.approx(-0.598)
    assert figures["element_error_pct"] == pytest.approx(100 * 2e-3 * 7 / 8 / 0.2, rel=1e-4)


def test_test_mode_refuses_bad_records(monkeypatch, capsys, tmp_path):
    time, vd = staircase(selection_levels(np.zeros(8)))
    check_bad_records(monkeypatch, capsys, tmp_path, "test_mode.txt", time, [vd], ["test_mode"])


# Bit probe

def bit_record(cycles=60, flips=(), stuck=None, undefined=None, seed=3):
    """Columns of the bit probe: latched bits follow ELEM, with chosen bits flipped, stuck or at mid-rail."""
    rng = np.random.default_rng(seed)
    elem = rng.integers(0, 2, size=(cycles + 1, 8))
    if stuck is not None:
        elem[:, stuck] = 0
    time = np.linspace(0, FIRST + cycles * PERIOD, 40 * cycles + 1)
    cycle = np.floor((time - FIRST) / PERIOD).astype(int).clip(0, cycles)
    held = np.floor((time - FIRST - 0.6 * PERIOD) / PERIOD).astype(int).clip(0, cycles)
    latched = elem[held].astype(float)
    for flip_cycle, element in flips:
        latched[held == flip_cycle, element] = 1 - latched[held == flip_cycle, element]
    if undefined is not None:
        latched[held == undefined[0], undefined[1]] = 0.5
    columns = [np.zeros(time.size)] * 5
    columns += [SUPPLY * elem[cycle, element].astype(float) for element in range(8)]
    columns += [SUPPLY * latched[:, element] for element in range(8)]
    return time, columns


def test_bit_probe_counts_known_errors(monkeypatch, capsys, tmp_path):
    time, columns = bit_record(flips=[(2, 1), (20, 4), (41, 7)], undefined=(30, 2))
    write_wrdata(tmp_path / "bit_probe.txt", time, columns)
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["bit_probe"])
    assert code == 0
    assert figures["cycles_checked"] == 55
    assert figures["bit_errors"] == 3


def test_bit_probe_passes_a_clean_record(monkeypatch, capsys, tmp_path):
    time, columns = bit_record()
    write_wrdata(tmp_path / "bit_probe.txt", time, columns)
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["bit_probe"])
    assert code == 0 and figures["bit_errors"] == 0


def test_bit_probe_refuses_a_record_at_0_v(monkeypatch, capsys, tmp_path):
    time, columns = bit_record()
    write_wrdata(tmp_path / "bit_probe.txt", time, [np.zeros(time.size)] * 21)
    assert_fails(monkeypatch, capsys, tmp_path, ["bit_probe"])


def test_bit_probe_refuses_an_element_that_never_toggles(monkeypatch, capsys, tmp_path):
    time, columns = bit_record(stuck=6)
    write_wrdata(tmp_path / "bit_probe.txt", time, columns)
    error = assert_fails(monkeypatch, capsys, tmp_path, ["bit_probe"])
    assert "[6]" in error


def test_bit_probe_counts_a_stuck_latch_as_errors(monkeypatch, capsys, tmp_path):
    time, columns = bit_record()
    columns[13 + 5] = np.zeros(time.size)
    write_wrdata(tmp_path / "bit_probe.txt", time, columns)
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["bit_probe"])
    assert code == 0
    assert figures["bit_errors"] > 10


def test_bit_probe_refuses_a_record_of_8_cycles(monkeypatch, capsys, tmp_path):
    time, columns = bit_record(cycles=8)
    write_wrdata(tmp_path / "bit_probe.txt", time, columns)
    assert_fails(monkeypatch, capsys, tmp_path, ["bit_probe"])


def test_bit_probe_refuses_bad_records(monkeypatch, capsys, tmp_path):
    time, columns = bit_record()
    check_bad_records(monkeypatch, capsys, tmp_path, "bit_probe.txt", time, columns, ["bit_probe"])


# Filter step

def step_levels(pole, sign=1.0):
    levels = np.full(61, -0.4)
    levels[33:] = 0.4 - 0.8 * pole ** np.arange(1, 29)
    return sign * levels


def test_filter_step_reads_a_known_pole(monkeypatch, capsys, tmp_path):
    for sign in (1.0, -1.0):
        time, vd = staircase(step_levels(0.815, sign))
        write_wrdata(tmp_path / "filter_step.txt", time, [vd])
        code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["filter_step"])
        assert code == 0
        assert figures["pole"] == pytest.approx(0.815, abs=1e-6)
        assert figures["f3db_khz"] == pytest.approx(100.0, abs=0.1)


def test_filter_step_refuses_bad_records(monkeypatch, capsys, tmp_path):
    time, vd = staircase(step_levels(0.815))
    check_bad_records(monkeypatch, capsys, tmp_path, "filter_step.txt", time, [vd], ["filter_step"])


# Settling

SETTLING_ARGS = ["settling", "--from-s", "12.38e-6"]
SETTLING_EDGE_S = 12.45e-6


def settling_record(tau=15e-9, step=1.6):
    end = FIRST + 38.5 * PERIOD + 1e-6
    time = np.unique(np.concatenate((np.linspace(0, 12.3e-6, 1231), np.linspace(12.3e-6, 12.9e-6, 6001),
                                     np.linspace(12.9e-6, end, 200))))
    after = np.clip(time - SETTLING_EDGE_S, 0, None)
    vd = np.where(time < SETTLING_EDGE_S, -step / 2, step / 2 - step * np.exp(-after / tau))
    ph2 = np.where(time < SETTLING_EDGE_S - 0.5e-9, 0.0, SUPPLY)
    return time, [vd, ph2]


def test_settling_reads_a_known_time_constant(monkeypatch, capsys, tmp_path):
    for step in (1.6, -1.6):
        time, columns = settling_record(step=step)
        write_wrdata(tmp_path / "settling.txt", time, columns)
        code, figures, _ = run_post(monkeypatch, capsys, tmp_path, SETTLING_ARGS)
        assert code == 0
        assert figures["step_v"] == pytest.approx(step, rel=1e-3)
        assert figures["settle_ns"] == pytest.approx(15 * math.log(1000), abs=1.0)


def test_settling_refuses_bad_records(monkeypatch, capsys, tmp_path):
    time, columns = settling_record()
    check_bad_records(monkeypatch, capsys, tmp_path, "settling.txt", time, columns, SETTLING_ARGS, short_s=0.5e-6)


# Power

def test_power_reads_a_known_current(monkeypatch, capsys, tmp_path):
    levels = np.full(101, 640e-6)
    levels[:36] = 5e-3
    time, current = staircase(levels)
    write_wrdata(tmp_path / "power.txt", time, [current])
    code, figures, _ = run_post(monkeypatch, capsys, tmp_path, ["power"])
    assert code == 0
    assert figures["supply_ua"] == pytest.approx(640, rel=1e-6)
    assert figures["supply_mw"] == pytest.approx(0.64 * SUPPLY, rel=1e-6)


def test_power_refuses_a_current_of_the_wrong_sign(monkeypatch, capsys, tmp_path):
    time, current = staircase(np.full(101, -640e-6))
    write_wrdata(tmp_path / "power.txt", time, [current])
    assert_fails(monkeypatch, capsys, tmp_path, ["power"])


def test_power_refuses_bad_records(monkeypatch, capsys, tmp_path):
    time, current = staircase(np.full(101, 640e-6))
    check_bad_records(monkeypatch, capsys, tmp_path, "power.txt", time, [current], ["power"])
