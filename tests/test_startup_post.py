"""Tests of the start-up measurement"""

import math

import numpy as np
import pytest

from analysis import post
from conftest import parse_figures

PERIOD = post.PERIOD_S
EDGE = post.FIRST_EDGE_S
CYCLES = 120
RELEASE = 4e-6
VDD = 1.8
POINTS = 256


def grid(cycles=CYCLES + 1):
    return np.concatenate(([0.0], EDGE + PERIOD * np.arange(cycles * POINTS + 1) / POINTS))


def ripple(time):
    """Zero-mean ripple at the clock, as the switched outputs carry."""
    return 0.05 * np.sin(2 * np.pi * (time - EDGE) / PERIOD)


def step(time, before, after, at):
    return np.where(time < at, before, after)


def write_record(path, time, vd, vc):
    path.write_text("".join(f"{t:.9e} {d:.9e} {t:.9e} {c:.9e}\n" for t, d, c in zip(time, vd, vc)))


def write_reference(path, time, error=20e-6, kick=150e-6):
    phase = np.round((time - EDGE) / PERIOD * POINTS) % POINTS
    ph1e = np.where((phase >= 1) & (phase <= POINTS // 2 - 1), VDD, 0.0)
    vrefp = np.where(phase == POINTS // 2, 1.35 - kick, 1.35 - error)
    write_record(path, time, vrefp, ph1e)


def write_run(folder, low_at=12.3e-6, high_at=9.1e-6, final_diff=0.414, final_cm=0.9, held=1.78):
    time = grid()
    vd_low = step(time, 0.0, final_diff, low_at) + ripple(time)
    vc_low = step(time, 0.0, final_cm, low_at)
    vd_high = step(time, 0.0, final_diff, high_at) + ripple(time)
    vc_high = step(time, held, final_cm, high_at)
    write_record(folder / "startup_low.txt", time, vd_low, vc_low)
    write_record(folder / "startup_high.txt", time, vd_high, vc_high)
    write_reference(folder / "startup_reference.txt", time)
    return time


def end_of_cycle(at):
    return EDGE + PERIOD * math.ceil((at - EDGE) / PERIOD)


def run_post(folder, monkeypatch, capsys, *extra):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = post.main(["startup", "--release-s", str(RELEASE), *extra])
    captured = capsys.readouterr()
    figures = parse_figures(captured.out)
    print(captured.out, captured.err)
    return status, figures, captured.err


def test_known_answer(tmp_path, monkeypatch, capsys):
    print("startup: step records with clock ripple, extracted-array level")
    write_run(tmp_path)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["settle_low_us"] == pytest.approx(end_of_cycle(12.3e-6) * 1e6, abs=1e-4)
    assert figures["settle_high_us"] == pytest.approx((end_of_cycle(9.1e-6) - RELEASE) * 1e6, abs=1e-4)
    assert figures["settle_us"] == figures["settle_low_us"]
    assert figures["final_diff_low_v"] == pytest.approx(0.414, abs=1e-4)
    assert figures["held_cm_high_v"] == pytest.approx(1.78)
    assert figures["reference_error_uv"] == pytest.approx(20.0, abs=1e-3)


def test_high_core_sets_the_figure(tmp_path, monkeypatch, capsys):
    print("startup: high core settles last")
    write_run(tmp_path, low_at=8e-6, high_at=20e-6)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["settle_us"] == pytest.approx((end_of_cycle(20e-6) - RELEASE) * 1e6, abs=1e-4)


def test_exponential_settling_within_a_cycle(tmp_path, monkeypatch, capsys):
    print("startup: exponential approach, 2 us time constant")
    time = write_run(tmp_path)
    tau = 2e-6
    decay = np.exp(-time / tau)
    write_record(tmp_path / "startup_low.txt", time, 0.4 * (1 - decay), 0.9 * (1 - decay))
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    expected = tau * math.log(0.9 / 10e-3)
    assert abs(figures["settle_low_us"] - expected * 1e6) < 2 * PERIOD * 1e6


@pytest.mark.parametrize("case", [
    {"final_diff": 1.6, "final_cm": 0.9},
    {"final_diff": 0.0, "final_cm": 0.9},
    {"final_diff": 0.4, "final_cm": 0.84},
    {"final_diff": 0.355, "final_cm": 0.9},
])
def test_wrong_final_state_fails(tmp_path, monkeypatch, capsys, case):
    print(f"startup: wrong final state {case}")
    write_run(tmp_path, **case)
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "final" in error


def test_core_latched_at_the_rail_fails(tmp_path, monkeypatch, capsys):
    print("startup: high core stays at the supply")
    time = write_run(tmp_path)
    write_record(tmp_path / "startup_high.txt", time, np.zeros(time.size), np.full(time.size, 1.78))
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "common mode" in error


def test_high_core_not_held_at_the_supply_fails(tmp_path, monkeypatch, capsys):
    print("startup: clamp that does not hold the outputs")
    write_run(tmp_path, held=0.26)
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "release" in error


def test_never_settling_fails(tmp_path, monkeypatch, capsys):
    print("startup: slow oscillation that never settles")
    time = write_run(tmp_path)
    wobble = 0.4 + 0.03 * np.sin(2 * np.pi * time / 7e-6)
    write_record(tmp_path / "startup_low.txt", time, wobble, np.full(time.size, 0.9))
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "does not settle" in error


def test_excursion_in_the_final_window_fails(tmp_path, monkeypatch, capsys):
    print("startup: two-cycle excursion in the final window")
    time = write_run(tmp_path)
    vd = step(time, 0.0, 0.414, 12.3e-6) + np.where((time > 33e-6) & (time < 33e-6 + 2 * PERIOD), 0.05, 0.0)
    write_record(tmp_path / "startup_low.txt", time, vd, step(time, 0.0, 0.9, 12.3e-6))
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "does not settle" in error


@pytest.mark.parametrize("damage", ["missing", "empty", "short", "truncated", "nan", "columns"])
def test_bad_record_fails(tmp_path, monkeypatch, capsys, damage):
    print(f"startup: {damage} record")
    time = write_run(tmp_path)
    path = tmp_path / "startup_high.txt"
    lines = path.read_text().splitlines(keepends=True)
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "short":
        path.write_text("".join(lines[:2]))
    elif damage == "truncated":
        path.write_text("".join(lines[: len(lines) * 3 // 4]))
    elif damage == "nan":
        lines[len(lines) // 2] = f"{time[len(lines) // 2]:.9e} nan {time[len(lines) // 2]:.9e} 0.9\n"
        path.write_text("".join(lines))
    else:
        path.write_text("".join(line.split(" ", 2)[0] + " 0.4\n" for line in lines))
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "startup_high.txt" in error or "record" in error


@pytest.mark.parametrize("damage", ["missing", "truncated", "no_edges"])
def test_bad_reference_record_fails(tmp_path, monkeypatch, capsys, damage):
    print(f"startup: {damage} reference record")
    time = write_run(tmp_path)
    path = tmp_path / "startup_reference.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        keep = time < 30e-6
        write_reference(path, time[keep])
    else:
        write_record(path, time, np.full(time.size, 1.35), np.full(time.size, VDD))
    status, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "startup_reference.txt" in error


def test_release_outside_the_record_fails(tmp_path, monkeypatch, capsys):
    print("startup: release after the record")
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["startup", "--release-s", "38e-6"]) == 1
