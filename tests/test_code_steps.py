"""Tests of the code-step probe's sequence and post step"""

from pathlib import Path

import numpy as np
import pytest

from analysis import code_steps, measure

PERIOD = code_steps.PERIOD_S
FIRST = code_steps.FIRST_EDGE_S
DECK = Path(__file__).resolve().parent.parent / "benches" / "code_steps.sp"
POLE = 0.815
GLITCH_PER_VOLT = -2.0
TAU_S = 6e-9


def made_up_record(codes, cubic=0.0, hold_cubic=0.0, points=160):
    """A core record with a wrong-way glitch in phase 2 whose size follows the step, and a phase-1 dip."""
    ends = measure.lossy_response(2 * codes - 8, POLE)
    time, vd, vs = [0.0], [0.0], [0.0]
    phase2 = np.linspace(0, PERIOD / 2, points // 2, endpoint=False)
    for cycle, end in enumerate(ends):
        before = ends[cycle - 1] if cycle else 0.0
        step = end - before
        start = FIRST + cycle * PERIOD
        glitch = GLITCH_PER_VOLT * (step + cubic * step ** 3) * np.exp(-phase2 / TAU_S) * (1 - np.exp(-phase2 / 1e-9))
        settle = before + step * (1 - np.exp(-phase2 / TAU_S))
        dip = -(0.15 * before + hold_cubic * before ** 3) * np.exp(-phase2 / TAU_S) * (1 - np.exp(-phase2 / 1e-9))
        time += list(start + phase2) + list(start + PERIOD / 2 + phase2)
        vd += list(before + dip) + list(settle + glitch)
        vs += [0.0] * (points // 2) + list(-0.05 * step * np.exp(-phase2 / TAU_S))
    time.append(FIRST + len(ends) * PERIOD)
    vd.append(ends[-1])
    vs.append(0.0)
    time = np.array(time)
    vd = np.array(vd)
    vs = np.array(vs)
    steer = 0.1 * np.tanh(vs / 0.01)
    return time, [vd, vs, 65e-6 * (1 + steer), 65e-6 * (1 - steer)]


def write_record(folder, time, columns):
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(folder / "code_steps.txt", table, fmt="%.15e")


def run_probe(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = code_steps.main(["probe"])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, captured.err


def test_sequence_reaches_every_code():
    print("test: every code occurs, the extremes several times")
    codes = code_steps.sweep_codes()
    counts = np.bincount(codes, minlength=9)
    assert codes.size == code_steps.CYCLES
    assert counts.min() >= 10


def test_elements_rotate():
    print("test: DWA bits add up to the code and rotate")
    codes = code_steps.sweep_codes()
    bits = code_steps.element_bits(codes)
    assert np.array_equal(bits.sum(axis=1), codes)
    used = bits[code_steps.START_CYCLES:].sum(axis=0)
    assert used.max() - used.min() <= 1


def test_deck_matches_sequence():
    print("test: the deck's element sources are the generated ones")
    lines = [line for line in DECK.read_text().splitlines() if line.startswith("Vb")]
    assert lines == code_steps.driver_sources(code_steps.sweep_codes())


def test_linear_glitch_reads_clean(tmp_path, monkeypatch, capsys):
    print("test: a glitch linear in the step leaves no per-code error")
    time, columns = made_up_record(code_steps.sweep_codes())
    write_record(tmp_path, time, columns)
    status, figures, _ = run_probe(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["area_fit_rms_uv"] < 2
    assert abs(figures["code_error_8_uv"]) < 5
    assert figures["area_per_step_spread"] < 1e-3
    exact = (GLITCH_PER_VOLT * (TAU_S - TAU_S * 1e-9 / (TAU_S + 1e-9)) - TAU_S) / PERIOD
    assert figures["area_per_step_mean"] == pytest.approx(exact, rel=0.1)
    assert figures["kick_fit_rms_mv"] < 1
    assert abs(figures["hold_area_cubic"]) < 1e-6


def test_cubic_glitch_shows_at_extremes(tmp_path, monkeypatch, capsys):
    print("test: a cubic part of the glitch shows in the spread of area per volt")
    time, columns = made_up_record(code_steps.sweep_codes(), cubic=30.0)
    write_record(tmp_path, time, columns)
    status, figures, _ = run_probe(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["area_per_step_spread"] > 1e-3
    assert figures["area_fit_rms_uv"] > 5 * figures["area_cubic_fit_rms_uv"]
    assert figures["largest_wrong_way_mv"] > 50


@pytest.mark.parametrize("damage", ["missing", "empty", "short", "nan"])
def test_bad_record_fails(tmp_path, monkeypatch, capsys, damage):
    print(f"test: a {damage} record fails")
    time, columns = made_up_record(code_steps.sweep_codes())
    if damage == "empty":
        (tmp_path / "code_steps.txt").write_text("")
    elif damage == "short":
        keep = time < time[-1] / 2
        write_record(tmp_path, time[keep], [column[keep] for column in columns])
    elif damage == "nan":
        columns[0][len(time) // 2] = np.nan
        write_record(tmp_path, time, columns)
    status, figures, error = run_probe(monkeypatch, capsys, tmp_path)
    assert status == 1
    assert "measurement failed" in error
    assert "code_error_8_uv" not in figures


def test_hold_cubic_is_read(tmp_path, monkeypatch, capsys):
    print("test: a cubic part of the phase-1 dip is read with its sign")
    time, columns = made_up_record(code_steps.sweep_codes(), hold_cubic=0.1)
    write_record(tmp_path, time, columns)
    status, figures, _ = run_probe(monkeypatch, capsys, tmp_path)
    assert status == 0
    assert figures["hold_dip_per_volt"] == pytest.approx(-0.15 * 0.8, rel=0.3)
    assert figures["hold_area_cubic"] < -1e-4
    assert figures["hold_area_fit_rms_uv"] < 1
